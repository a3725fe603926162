// Calibration sequencer. After reset it enables the analog blocks, waits for the bias, searches
// the band, measures Kvco at both ends of the control, trims the pump and presets the tap nearest
// the lock point before it releases the loop. A calibration that finds the target outside the
// band's reach stays open-loop with cal_fail set, and a recalibration starts again at the search.
module mr_seq (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       recalibrate,
  input  logic       auto_recalibrate,
  input  logic [1:0] ratio,
  input  logic       band_manual,
  input  logic [2:0] band_value,
  input  logic       icp_manual,
  input  logic [3:0] icp_value,
  input  logic       preset_manual,
  input  logic [2:0] preset_tap,
  input  logic [9:0] cnt,
  input  logic       lost,

  output logic       en,
  output logic       rstb,
  output logic [2:0] band,
  output logic [3:0] icp,
  output logic       preset,
  output logic [2:0] psel,
  output logic       win,
  output logic       cal_fail,
  output logic       trim_limit,
  output logic       running,
  output logic [3:0] state,
  output logic [2:0] release_tap,
  output logic [9:0] kvco
);

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] KVCO_LOW = 4'd3;
  localparam logic [3:0] KVCO_HIGH = 4'd4;
  localparam logic [3:0] TRIM = 4'd5;
  localparam logic [3:0] PLACE = 4'd6;
  localparam logic [3:0] RUN = 4'd7;
  localparam logic [3:0] HOLD = 4'd8;
  localparam logic [3:0] FAIL = 4'd9;

  localparam logic [4:0] BIAS_LAST = 5'd31;
  localparam logic [4:0] PLACE_LAST = 5'd15;

  localparam logic [2:0] FIRST_SEARCH_TAP = 3'd3;
  localparam logic [2:0] LOWEST_TAP = 3'd0;
  localparam logic [2:0] HIGHEST_TAP = 3'd7;

  logic [4:0] timer;
  logic [9:0] target;
  logic       restart;
  logic       begin_calibration;
  logic       stop;

  logic       search_start;
  logic       search_measure;
  logic [2:0] search_probe;
  logic [2:0] search_tap;
  logic       search_done;
  logic [2:0] search_choice;

  logic       window_start;
  logic       window_long;
  logic       window_done;
  logic [9:0] window_count;
  logic       counter_run;

  logic       trim_fail;
  logic       trim_ready;
  logic [2:0] trim_tap;
  logic [3:0] trim_code;

  assign target = {5'd14 + {3'd0, ratio}, 5'd0};

  // sequence control
  assign stop = !enable;
  assign restart = enable && ((recalibrate && state != IDLE && state != BIAS)
                              || (state == RUN && lost && auto_recalibrate));
  assign begin_calibration = restart || (enable && state == BIAS && timer == BIAS_LAST);

  assign search_start = begin_calibration && !band_manual;
  assign window_start = (state == SEARCH && (search_measure || search_done))
                        || (state == KVCO_LOW && window_done)
                        || (begin_calibration && band_manual);
  assign window_long = !(state == SEARCH && search_measure);

  assign running = state == RUN;

  mr_band_search search (
    .clk(clk),
    .rst_n(rst_n),
    .start(search_start),
    .cancel(stop || restart),
    .target(target),
    .window_done(window_done && state == SEARCH),
    .count(window_count),
    .measure(search_measure),
    .probe(search_probe),
    .tap(search_tap),
    .done(search_done),
    .choice(search_choice)
  );

  mr_window window (
    .clk(clk),
    .rst_n(rst_n),
    .start(window_start),
    .cancel(stop || restart),
    .long_window(window_long),
    .cnt(cnt),
    .counter_run(counter_run),
    .win(win),
    .done(window_done),
    .count(window_count)
  );

  mr_kvco_trim trim (
    .clk(clk),
    .rst_n(rst_n),
    .clear(stop || begin_calibration),
    .ratio(ratio),
    .target(target),
    .take_low(state == KVCO_LOW && window_done),
    .take_high(state == KVCO_HIGH && window_done),
    .count(window_count),
    .hold_code(icp_manual),
    .fail(trim_fail),
    .ready(trim_ready),
    .release_tap(trim_tap),
    .kvco(kvco),
    .code(trim_code),
    .limit(trim_limit)
  );

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
    end else begin
      timer <= timer + 5'd1;
      if (stop)
        state <= IDLE;
      else if (begin_calibration)
        state <= band_manual ? KVCO_LOW : SEARCH;
      else
        case (state)
          IDLE: begin
            state <= BIAS;
            timer <= '0;
          end
          SEARCH:
            if (search_done)
              state <= KVCO_LOW;
          KVCO_LOW:
            if (window_done)
              state <= KVCO_HIGH;
          KVCO_HIGH:
            if (window_done)
              state <= TRIM;
          TRIM:
            if (trim_ready) begin
              state <= trim_fail ? FAIL : PLACE;
              timer <= '0;
            end
          PLACE:
            if (timer == PLACE_LAST)
              state <= preset_manual ? HOLD : RUN;
          RUN:
            if (preset_manual)
              state <= HOLD;
          HOLD:
            if (!preset_manual)
              state <= RUN;
          default: ;
        endcase
    end
  end

  // outputs to the analog blocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b0;
      rstb <= 1'b0;
      preset <= 1'b0;
      psel <= FIRST_SEARCH_TAP;
      band <= '0;
      icp <= 4'd8;
      cal_fail <= 1'b0;
      release_tap <= '0;
    end else begin
      en <= state != IDLE;
      rstb <= state == RUN || state == HOLD || counter_run;
      preset <= state != IDLE && state != RUN;
      icp <= icp_manual ? icp_value : trim_code;
      cal_fail <= state == FAIL;

      if (band_manual)
        band <= band_value;
      else if (state == SEARCH && search_measure)
        band <= search_probe;
      else if (state == SEARCH && search_done)
        band <= search_choice;

      // Every tap move is made together with its window start, so the window's settle covers it.
      if (begin_calibration && band_manual)
        psel <= LOWEST_TAP;
      else if (state == BIAS)
        psel <= FIRST_SEARCH_TAP;
      else if (state == SEARCH && search_measure)
        psel <= search_tap;
      else if (state == SEARCH && search_done)
        psel <= LOWEST_TAP;
      else if (state == KVCO_LOW && window_done)
        psel <= HIGHEST_TAP;
      else if (state == TRIM && trim_ready)
        psel <= trim_tap;
      else if (state == HOLD || (state == FAIL && preset_manual))
        psel <= preset_tap;

      if (state == TRIM && trim_ready)
        release_tap <= trim_tap;
    end
  end

endmodule
