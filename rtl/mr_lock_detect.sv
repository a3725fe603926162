// Lock detector. Windows of 64 reference cycles open and close on the reference's falling edge,
// half a period away from a locked fb edge, and a counter clocked by fb counts the fb edges in
// each. Four consecutive windows of exactly 64 set locked, and after that any other count clears
// locked and sets the sticky lol.
module mr_lock_detect (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       active,
  input  logic       clear,
  output logic       locked,
  output logic       lol,
  output logic       lost,
  output logic [7:0] window_count
);

  localparam logic [6:0] LAST_OPEN = 7'd63;
  localparam logic [6:0] LAST_SLOT = 7'd67;
  localparam logic [7:0] EXPECTED = 8'd64;

  logic [6:0] slot;
  logic       open;
  logic       gate;
  logic       gate_fb;
  logic [7:0] fb_count;
  logic [7:0] previous;
  logic [7:0] difference;
  logic [1:0] good;

  assign open = active && slot <= LAST_OPEN;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      gate <= 1'b0;
    else
      gate <= open;

  // The window is resampled on fb before it gates the count, so an fb edge close to the
  // window's edge can only upset this one flop. The count is unchanged because both ends of
  // the window move by the same fb edge.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      gate_fb <= 1'b0;
      fb_count <= '0;
    end else begin
      gate_fb <= gate;
      if (gate_fb)
        fb_count <= fb_count + 8'd1;
    end

  // fb_count has been still for over three cycles when it is taken
  assign difference = fb_count - previous;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= '0;
      previous <= '0;
      window_count <= '0;
      good <= '0;
      locked <= 1'b0;
      lol <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (clear)
        lol <= 1'b0;

      if (!active) begin
        slot <= '0;
        previous <= fb_count;
        good <= '0;
        locked <= 1'b0;
      end else if (slot == LAST_SLOT) begin
        slot <= '0;
        previous <= fb_count;
        window_count <= difference;
        if (difference == EXPECTED) begin
          if (good == 2'd3)
            locked <= 1'b1;
          else
            good <= good + 2'd1;
        end else begin
          good <= '0;
          if (locked) begin
            locked <= 1'b0;
            lol <= 1'b1;
            lost <= 1'b1;
          end
        end
      end else begin
        slot <= slot + 7'd1;
      end
    end
  end

endmodule
