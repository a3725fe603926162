// Band search for the calibration. Each probed band is counted at taps 3 and 4 in turn, and the
// two counts are summed, so a band at the target sums to 32 N. Because the sums rise with the
// band, a binary search finds the first band whose sum reaches the target, and that band is then
// compared with the one below, keeping the nearer sum and the slower band on a tie. Both sums
// are already at hand when the search ends, so at most four bands are counted.
module mr_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cancel,
  input  logic [9:0] target,
  input  logic       window_done,
  input  logic [9:0] count,
  output logic       measure,
  output logic [2:0] probe,
  output logic [2:0] tap,
  output logic       done,
  output logic [2:0] choice
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] LOW_TAP = 2'd1;
  localparam logic [1:0] HIGH_TAP = 2'd2;
  localparam logic [1:0] NARROW = 2'd3;

  logic [1:0]  phase;
  logic [3:0]  lower;
  logic [3:0]  upper;
  logic [9:0]  first_count;
  logic [10:0] sum;
  logic [10:0] sum_below;
  logic [10:0] sum_above;
  logic [2:0]  middle;
  logic [2:0]  lower_band;
  logic [2:0]  nearest;

  assign sum = {1'b0, first_count} + {1'b0, count};
  assign middle = 3'((lower + upper) >> 1);
  assign lower_band = lower[2:0];

  // first band at or above the target against the band below it
  always_comb begin
    if (lower == 4'd0)
      nearest = 3'd0;
    else if (lower == 4'd8)
      nearest = 3'd7;
    else if ({1'b0, target} - sum_below <= sum_above - {1'b0, target})
      nearest = lower_band - 3'd1;
    else
      nearest = lower_band;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      lower <= '0;
      upper <= '0;
      first_count <= '0;
      sum_below <= '0;
      sum_above <= '0;
      probe <= '0;
      tap <= 3'd3;
      measure <= 1'b0;
      done <= 1'b0;
      choice <= '0;
    end else begin
      measure <= 1'b0;
      done <= 1'b0;

      if (start) begin
        phase <= LOW_TAP;
        lower <= 4'd0;
        upper <= 4'd8;
        probe <= 3'd4;
        tap <= 3'd3;
        measure <= 1'b1;
      end else if (cancel) begin
        phase <= IDLE;
      end else begin
        case (phase)
          LOW_TAP:
            if (window_done) begin
              first_count <= count;
              tap <= 3'd4;
              measure <= 1'b1;
              phase <= HIGH_TAP;
            end
          HIGH_TAP:
            if (window_done) begin
              if (sum >= {1'b0, target}) begin
                upper <= {1'b0, probe};
                sum_above <= sum;
              end else begin
                lower <= {1'b0, probe} + 4'd1;
                sum_below <= sum;
              end
              phase <= NARROW;
            end
          NARROW:
            if (lower == upper) begin
              choice <= nearest;
              done <= 1'b1;
              phase <= IDLE;
            end else begin
              probe <= middle;
              tap <= 3'd3;
              measure <= 1'b1;
              phase <= LOW_TAP;
            end
          default: ;
        endcase
      end
    end
  end

endmodule
