// Register block on the reference clock. Writes take effect at the next clock edge and reads are
// a plain decode of the address. The recalibrate and clear-lol bits are write-only pulses, and a
// ratio write of 3 is kept as 2 because the divider has no fourth ratio.
module mr_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       recalibrate,
  output logic       auto_recalibrate,
  output logic       clear_lol,
  output logic [1:0] ratio,
  output logic       band_manual,
  output logic [2:0] band_value,
  output logic       icp_manual,
  output logic [3:0] icp_value,
  output logic       preset_manual,
  output logic [2:0] preset_tap,

  input  logic       locked,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic       trim_limit,
  input  logic [3:0] state,
  input  logic [2:0] band,
  input  logic [3:0] icp,
  input  logic [2:0] release_tap,
  input  logic [9:0] kvco,
  input  logic [7:0] window_count
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] RATIO = 4'h1;
  localparam logic [3:0] BAND_OVERRIDE = 4'h2;
  localparam logic [3:0] ICP_OVERRIDE = 4'h3;
  localparam logic [3:0] PRESET_OVERRIDE = 4'h4;
  localparam logic [3:0] STATUS = 4'h5;
  localparam logic [3:0] TRIM = 4'h6;
  localparam logic [3:0] GAIN = 4'h7;
  localparam logic [3:0] GAIN_HIGH = 4'h8;
  localparam logic [3:0] FB_COUNT = 4'h9;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b1;
      recalibrate <= 1'b0;
      auto_recalibrate <= 1'b0;
      clear_lol <= 1'b0;
      ratio <= 2'd1;
      band_manual <= 1'b0;
      band_value <= '0;
      icp_manual <= 1'b0;
      icp_value <= 4'd8;
      preset_manual <= 1'b0;
      preset_tap <= '0;
    end else begin
      recalibrate <= 1'b0;
      clear_lol <= 1'b0;
      if (we)
        case (addr)
          CONTROL: begin
            enable <= wdata[0];
            recalibrate <= wdata[1];
            auto_recalibrate <= wdata[2];
            clear_lol <= wdata[3];
          end
          RATIO:
            ratio <= (wdata[1:0] == 2'd3) ? 2'd2 : wdata[1:0];
          BAND_OVERRIDE: begin
            band_manual <= wdata[7];
            band_value <= wdata[2:0];
          end
          ICP_OVERRIDE: begin
            icp_manual <= wdata[7];
            icp_value <= wdata[3:0];
          end
          PRESET_OVERRIDE: begin
            preset_manual <= wdata[7];
            preset_tap <= wdata[2:0];
          end
          default: ;
        endcase
    end
  end

  logic [7:0] kvco_low;
  logic [1:0] kvco_high;

  assign {kvco_high, kvco_low} = kvco;

  always_comb
    case (addr)
      CONTROL: rdata = {5'd0, auto_recalibrate, 1'b0, enable};
      RATIO: rdata = {6'd0, ratio};
      BAND_OVERRIDE: rdata = {band_manual, 4'd0, band_value};
      ICP_OVERRIDE: rdata = {icp_manual, 3'd0, icp_value};
      PRESET_OVERRIDE: rdata = {preset_manual, 4'd0, preset_tap};
      STATUS: rdata = {state, trim_limit, cal_fail, lol, locked};
      TRIM: rdata = {1'b0, band, icp};
      GAIN: rdata = kvco_low;
      GAIN_HIGH: rdata = {release_tap, 3'd0, kvco_high};
      FB_COUNT: rdata = window_count;
      default: rdata = '0;
    endcase

endmodule
