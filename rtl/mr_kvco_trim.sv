// Kvco check and pump trim. The two 64-cycle counts at taps 0 and 7 bound what the chosen band
// can reach, so a target count of 32 N outside them fails the calibration, and their difference
// D is the band's gain in counts. Once both counts are in, 18 cycles of one compare each find the
// pump code that keeps icp x Kvco / N constant and the tap nearest the interpolated lock point.
module mr_kvco_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [1:0] ratio,
  input  logic [9:0] target,
  input  logic       take_low,
  input  logic       take_high,
  input  logic [9:0] count,
  input  logic       hold_code,
  output logic       fail,
  output logic       ready,
  output logic [2:0] release_tap,
  output logic [9:0] kvco,
  output logic [3:0] code,
  output logic       limit
);

  // Code boundaries in D, ceil(N x 79/15 x 1.05965^(m + 0.5)) for m = -8 to 8, at N = 14, 15
  // and 16, written by rtl/trim_table.py. Code 8 sits at D = 79 for N = 15 and each code is one
  // pump step of 5.965%.
  function automatic logic [9:0] boundary(input logic [1:0] ratio_select, input logic [4:0] index);
    logic [29:0] row;
    case (index)
      // generated rows begin
      5'd0: row = {10'd48, 10'd52, 10'd55};
      5'd1: row = {10'd51, 10'd55, 10'd58};
      5'd2: row = {10'd54, 10'd58, 10'd62};
      5'd3: row = {10'd57, 10'd61, 10'd65};
      5'd4: row = {10'd61, 10'd65, 10'd69};
      5'd5: row = {10'd64, 10'd69, 10'd73};
      5'd6: row = {10'd68, 10'd73, 10'd78};
      5'd7: row = {10'd72, 10'd77, 10'd82};
      5'd8: row = {10'd76, 10'd82, 10'd87};
      5'd9: row = {10'd81, 10'd87, 10'd92};
      5'd10: row = {10'd86, 10'd92, 10'd98};
      5'd11: row = {10'd91, 10'd97, 10'd104};
      5'd12: row = {10'd96, 10'd103, 10'd110};
      5'd13: row = {10'd102, 10'd109, 10'd116};
      5'd14: row = {10'd108, 10'd116, 10'd123};
      5'd15: row = {10'd114, 10'd122, 10'd131};
      default: row = {10'd121, 10'd130, 10'd138};
      // generated rows end
    endcase
    case (ratio_select)
      2'd0: boundary = row[29:20];
      2'd1: boundary = row[19:10];
      default: boundary = row[9:0];
    endcase
  endfunction

  localparam logic [4:0] LAST_BOUNDARY = 5'd16;
  localparam logic [4:0] FINISH = 5'd17;
  localparam logic [4:0] TAP_STEPS = 5'd7;

  logic [9:0]  count_low;
  logic [9:0]  count_high;
  logic [9:0]  span;
  logic [10:0] offset;
  logic        starting;
  logic        busy;
  logic [4:0]  step;
  logic [4:0]  reached;
  logic [2:0]  lock_tap;
  logic [14:0] scaled;
  logic [14:0] threshold;

  assign span = (count_high >= count_low) ? count_high - count_low : 10'd0;
  assign offset = {1'b0, target} - {1'b0, count_low};

  // target between the two ends
  assign fail = (target < count_low) || (target > count_high);
  assign release_tap = !fail ? lock_tap : (target < count_low) ? 3'd0 : 3'd7;

  // The code is 16 less the number of boundaries that D reaches, saturated at 0 and 15, and
  // the lock tap is round(7 x offset / D), the number of odd multiples of D under 14 x offset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_low <= '0;
      count_high <= '0;
      starting <= 1'b0;
      busy <= 1'b0;
      ready <= 1'b0;
      step <= '0;
      reached <= '0;
      lock_tap <= '0;
      scaled <= '0;
      threshold <= '0;
      kvco <= '0;
      code <= 4'd8;
      limit <= 1'b0;
    end else begin
      ready <= 1'b0;
      starting <= take_high;

      if (take_low)
        count_low <= count;
      if (take_high)
        count_high <= count;

      if (clear) begin
        busy <= 1'b0;
        limit <= 1'b0;
      end else if (starting) begin
        busy <= 1'b1;
        step <= '0;
        reached <= '0;
        lock_tap <= '0;
        scaled <= {offset, 4'd0} - {3'd0, offset, 1'b0};
        threshold <= {5'd0, span};
      end else if (busy) begin
        step <= step + 5'd1;
        if (step <= LAST_BOUNDARY && span >= boundary(ratio, step))
          reached <= reached + 5'd1;
        if (step < TAP_STEPS && scaled >= threshold) begin
          lock_tap <= lock_tap + 3'd1;
          threshold <= threshold + {4'd0, span, 1'b0};
        end

        if (step == FINISH) begin
          busy <= 1'b0;
          ready <= 1'b1;
          kvco <= span;
          if (!fail && !hold_code) begin
            code <= (reached == 5'd0) ? 4'd15 : (reached >= 5'd16) ? 4'd0 : 4'(5'd16 - reached);
            limit <= reached == 5'd0 || reached == 5'd17;
          end
        end
      end
    end
  end

endmodule
