// Reset test of mr_ctrl: outputs and every register read must be known after reset
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [9:0] cnt = 'x;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       en, rstb, preset, win, locked, lol, cal_fail, trim_limit;
  logic [2:0] band, psel;
  logic [3:0] icp;
  logic [1:0] nsel;

  mr_ctrl dut (.*);

  always #1.6 ref_clk = !ref_clk;
  always #1.65 fb = !fb;

  function automatic int unknown_bits(input logic [19:0] value);
    int total = 0;
    for (int i = 0; i < 20; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        total++;
    return total;
  endfunction

  int unknown = 0;

  initial begin
    repeat (8) @(posedge ref_clk);
    #0.5 rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    #0.5;

    unknown += unknown_bits({en, rstb, band, icp, preset, psel, nsel, win, locked, lol, cal_fail, trim_limit});
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.1 unknown += unknown_bits({12'd0, reg_rdata});
    end

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
