// Self-checking testbench of mr_ctrl with a behavioural ring, counter and divider
`timescale 1ns / 1ps

module seq_tb;

  localparam real REF_PERIOD = 3.2;
  localparam real LADDER_STEP = 0.0286;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [9:0] cnt = '0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       en, rstb, preset, win, locked, lol, cal_fail, trim_limit;
  logic [2:0] band, psel;
  logic [3:0] icp;
  logic [1:0] nsel;

  mr_ctrl dut (.*);

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // ring: f0 x 1.083^band x (1 + slope x vd / 0.2)
  real f0 = 3.3e9;
  real slope = 0.08;
  real fb_error = 0.0;
  int  failures = 0;
  int  violations = 0;

  function automatic real ring(input int band_code, input int tap);
    return f0 * (1.083 ** band_code) * (1.0 + slope * (2 * tap - 7) * LADDER_STEP / 0.2);
  endfunction

  function automatic int window_count(input int band_code, input int tap, input int cycles);
    return $rtoi(ring(band_code, tap) / 2.0 * cycles * REF_PERIOD * 1e-9 + 0.5);
  endfunction

  // mr_cnt: clears on rstb, counts clk/2 while win is high, settles two cycles after win falls
  real last_move = 0.0;
  real opened = 0.0;
  real frequency = 0.0;
  int  total = 0;
  bit  cleared = 1'b0;

  always @(band or psel) begin
    last_move = $realtime;
    if (win)
      violations++;
  end

  always @(negedge rstb) begin
    total = 0;
    cnt = '0;
    cleared = 1'b1;
  end

  always @(posedge win) begin
    if ($realtime - last_move < 16 * REF_PERIOD - 0.01 || !cleared || !preset || !rstb)
      violations++;
    cleared = 1'b0;
    opened = $realtime;
    frequency = ring(band, psel);
  end

  always @(negedge win) begin
    total += $rtoi(frequency / 2.0 * ($realtime - opened) * 1e-9 + 0.5);
    cnt = 'x;
    #(2 * REF_PERIOD - 0.4) cnt = total[9:0];
  end

  // divider output at the target, or fb_error off it, once the loop is released
  always begin
    fb = 1'b0;
    wait (!preset && rstb && en);
    @(posedge ref_clk);
    #0.05;
    while (!preset && rstb) begin
      fb = 1'b1;
      #(REF_PERIOD * (1.0 + fb_error) / 2);
      fb = 1'b0;
      #(REF_PERIOD * (1.0 + fb_error) / 2);
    end
  end

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #0.1 data = reg_rdata;
  endtask

  task automatic check(input bit good, input string what);
    if (good)
      $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // one calibration from reset, judged against the band_hold rule and the trim formula
  task automatic calibrate(input int ratio, input real start, input real gain, input bit should_fail);
    int         target, chosen, nearest, low, high, span, code, tap;
    bit         over;
    logic [7:0] status, trim, gain_low, gain_high;
    real        steps;
    string      label;

    f0 = start;
    slope = gain;
    fb_error = 0.0;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    write(4'h0, 8'h00);
    write(4'h1, 8'(ratio - 14));
    write(4'h0, 8'h01);

    for (int i = 0; i < 3000; i++) begin
      read(4'h5, status);
      if (status[7:4] == 4'd7 || status[7:4] == 4'd9)
        break;
    end
    read(4'h6, trim);
    read(4'h7, gain_low);
    read(4'h8, gain_high);

    target = 32 * ratio;
    chosen = 0;
    nearest = 1 << 30;
    for (int b = 0; b < 8; b++) begin
      int distance = window_count(b, 3, 32) + window_count(b, 4, 32) - target;
      distance = distance < 0 ? -distance : distance;
      if (distance < nearest) begin
        nearest = distance;
        chosen = b;
      end
    end
    low = window_count(chosen, 0, 64);
    high = window_count(chosen, 7, 64);
    $sformat(label, "N=%0d f0=%.3f GHz slope %.2f", ratio, start / 1e9, gain);

    if (should_fail) begin
      check(cal_fail && preset && status[7:4] == 4'd9 && psel == (target < low ? 3'd0 : 3'd7),
            $sformatf("%s: cal_fail with preset held at tap %0d", label, psel));
      return;
    end

    span = high - low;
    steps = $ln(1.0 * span / ratio / (79.0 / 15.0)) / $ln(1.05965);
    code = 8 - $rtoi($floor(steps + 0.5));
    over = code < 0 || code > 15;
    code = code < 0 ? 0 : code > 15 ? 15 : code;
    tap = $rtoi($floor(7.0 * (target - low) / span + 0.5));

    check(!cal_fail && status[7:4] == 4'd7 && trim[6:4] == chosen,
          $sformatf("%s: band %0d, rule gives %0d", label, trim[6:4], chosen));
    check({gain_high[1:0], gain_low} == span && trim[3:0] == code && trim_limit == over,
          $sformatf("%s: D = %0d, icp %0d, trim_limit %0b, formula gives %0d, %0d, %0b",
                    label, {gain_high[1:0], gain_low}, trim[3:0], trim_limit, span, code, over));
    check(gain_high[7:5] == tap,
          $sformatf("%s: release tap %0d, lock point gives %0d", label, gain_high[7:5], tap));
  endtask

  initial begin
    // band choice, including both ends of the search
    calibrate(15, 3.30e9, 0.08, 0);
    calibrate(14, 4.40e9, 0.08, 0);
    calibrate(16, 2.86e9, 0.08, 0);

    // target above band 7's top and below band 0's bottom
    calibrate(16, 2.50e9, 0.08, 1);
    calibrate(14, 5.00e9, 0.08, 1);

    // trim at both ends of D and beyond its reach
    calibrate(15, 3.408e9, 0.06, 0);
    calibrate(15, 3.408e9, 0.12, 0);
    calibrate(15, 3.408e9, 0.04, 0);

    // lock, then loss of lock on a 0.5% step of fb with auto recalibration on
    calibrate(15, 3.30e9, 0.08, 0);
    for (int i = 0; i < 12 * 68 && !locked; i++)
      @(posedge ref_clk);
    check(locked && !lol, "locked after release");
    write(4'h0, 8'h05);
    fb_error = 0.005;
    for (int i = 0; i < 12 * 68 && !lol; i++)
      @(posedge ref_clk);
    check(lol && !locked, "lol after a 0.5% fb step");
    repeat (3) @(posedge ref_clk);
    check(lol && dut.seq.state == 4'd2, "auto recalibration keeps lol and restarts the search");

    // a requested recalibration clears lol, and a loop 0.5% off never locks
    write(4'h0, 8'h03);
    repeat (2) @(posedge ref_clk);
    #0.1;
    check(!lol && dut.seq.state == 4'd2, "recalibration clears lol and restarts the search");
    for (int i = 0; i < 3000 && !(rstb && !preset); i++)
      @(posedge ref_clk);
    repeat (16 * 68) @(posedge ref_clk);
    check(!locked && !lol && dut.seq.state == 4'd7, "no lock with fb 0.5% off");

    // manual band, icp override and a preset held at tap 2 once calibrated
    rst_n = 1'b0;
    @(posedge ref_clk);
    rst_n = 1'b1;
    write(4'h0, 8'h00);
    write(4'h2, 8'h85);
    write(4'h3, 8'h85);
    write(4'h4, 8'h82);
    write(4'h0, 8'h01);
    for (int i = 0; i < 3000 && dut.seq.state != 4'd8 && dut.seq.state != 4'd9; i++)
      @(posedge ref_clk);
    repeat (2) @(posedge ref_clk);
    check(dut.seq.state == 4'd8 && band == 3'd5 && icp == 4'd5 && preset && psel == 3'd2 && !cal_fail,
          "overrides: band 5, icp 5, preset held at tap 2");

    check(violations == 0, $sformatf("count protocol, %0d violations", violations));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
