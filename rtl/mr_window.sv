// One count of the calibration counter mr_cnt. A start holds the counter in reset for two cycles
// and waits out the rest of a 16-cycle settle for the preset and band set with it, and win is then
// raised for 32 or 64 cycles. The count is taken two cycles after win falls, once it has come to
// rest in the counter's own clock domain, and is reported with a one-cycle done pulse.
module mr_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cancel,
  input  logic       long_window,
  input  logic [9:0] cnt,
  output logic       counter_run,
  output logic       win,
  output logic       done,
  output logic [9:0] count
);

  localparam logic [5:0] SETTLE_LAST = 6'd15;
  localparam logic [5:0] CLEAR_CYCLES = 6'd2;
  localparam logic [5:0] READ_LAST = 6'd1;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] OPEN = 2'd2;
  localparam logic [1:0] READ = 2'd3;

  logic [1:0] phase;
  logic [5:0] timer;
  logic       long_q;
  logic [5:0] last_open;

  assign last_open = long_q ? 6'd63 : 6'd31;
  assign counter_run = (phase == SETTLE && timer >= CLEAR_CYCLES) || phase == OPEN || phase == READ;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      long_q <= 1'b0;
      win <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      timer <= timer + 6'd1;

      if (start) begin
        phase <= SETTLE;
        timer <= '0;
        long_q <= long_window;
        win <= 1'b0;
      end else if (cancel) begin
        phase <= IDLE;
        win <= 1'b0;
      end else begin
        case (phase)
          SETTLE:
            if (timer == SETTLE_LAST) begin
              phase <= OPEN;
              timer <= '0;
              win <= 1'b1;
            end
          OPEN:
            if (timer == last_open) begin
              phase <= READ;
              timer <= '0;
              win <= 1'b0;
            end
          READ:
            // cnt is static here, so one sample of the other domain is safe
            if (timer == READ_LAST) begin
              phase <= IDLE;
              count <= cnt;
              done <= 1'b1;
            end
          default: ;
        endcase
      end
    end
  end

endmodule
