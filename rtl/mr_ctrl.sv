// Control logic of mallard-ring on the reference clock. The sequencer calibrates the band, the
// pump trim and the preset after reset or on request and then releases the loop, the lock
// detector judges the loop by exact fb counts, and the register block holds the controls,
// overrides and status.
module mr_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [9:0] cnt,

  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       en,
  output logic       rstb,
  output logic [2:0] band,
  output logic [3:0] icp,
  output logic       preset,
  output logic [2:0] psel,
  output logic [1:0] nsel,
  output logic       win,

  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic       trim_limit
);

  logic       enable;
  logic       recalibrate;
  logic       auto_recalibrate;
  logic       clear_lol;
  logic       band_manual;
  logic [2:0] band_value;
  logic       icp_manual;
  logic [3:0] icp_value;
  logic       preset_manual;
  logic [2:0] preset_tap;

  logic       running;
  logic       lost;
  logic [3:0] state;
  logic [2:0] release_tap;
  logic [9:0] kvco;
  logic [7:0] window_count;

  mr_regs regs (
    .clk(ref_clk),
    .rst_n(rst_n),
    .we(reg_we),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .rdata(reg_rdata),
    .enable(enable),
    .recalibrate(recalibrate),
    .auto_recalibrate(auto_recalibrate),
    .clear_lol(clear_lol),
    .ratio(nsel),
    .band_manual(band_manual),
    .band_value(band_value),
    .icp_manual(icp_manual),
    .icp_value(icp_value),
    .preset_manual(preset_manual),
    .preset_tap(preset_tap),
    .locked(locked),
    .lol(lol),
    .cal_fail(cal_fail),
    .trim_limit(trim_limit),
    .state(state),
    .band(band),
    .icp(icp),
    .release_tap(release_tap),
    .kvco(kvco),
    .window_count(window_count)
  );

  mr_seq seq (
    .clk(ref_clk),
    .rst_n(rst_n),
    .enable(enable),
    .recalibrate(recalibrate),
    .auto_recalibrate(auto_recalibrate),
    .ratio(nsel),
    .band_manual(band_manual),
    .band_value(band_value),
    .icp_manual(icp_manual),
    .icp_value(icp_value),
    .preset_manual(preset_manual),
    .preset_tap(preset_tap),
    .cnt(cnt),
    .lost(lost),
    .en(en),
    .rstb(rstb),
    .band(band),
    .icp(icp),
    .preset(preset),
    .psel(psel),
    .win(win),
    .cal_fail(cal_fail),
    .trim_limit(trim_limit),
    .running(running),
    .state(state),
    .release_tap(release_tap),
    .kvco(kvco)
  );

  // A requested recalibration clears lol, an automatic one leaves it set to show the event.
  mr_lock_detect lock (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .fb(fb),
    .active(running),
    .clear(clear_lol || (recalibrate && state != 4'd0)),
    .locked(locked),
    .lol(lol),
    .lost(lost),
    .window_count(window_count)
  );

endmodule
