// Logic of an ESCARP byte: eight data slices on one strobe, on the 500 MHz word clock. Each slice has
// its transmit and receive gearboxes, PRBS checkers, offset calibration, LMS and sampling-delay
// training; the training sequencer, word alignment and registers serve the whole byte.
`default_nettype none

module escarp_byte #(
  parameter int SLICES = 8,
  // Outer threshold codes at which the byte operates its DACs (lms.sv: the outer data summers at
  // REACH/2, the error summer at REACH for levels 0 and 3), each calibrated there.
  parameter logic [7:0] DATA_OUTER_CODE = 8'd64,
  parameter logic [7:0] ERROR_OUTER_CODE = 8'd128,
  // Under offset calibration every preamp's pad-side gate takes the calibration reference. The zero-code
  // pass puts it and every reference on CAL_CODE. An outer pass puts it on CAL_PLUS_CODE or
  // CAL_MINUS_CODE, the data references CAL_DIFFERENCE steps below or above it and the error reference
  // twice as far, so that each preamp sees the difference that its kind's outer code stands for. The
  // outer passes' codes put the error and outer data preamps near the common mode where they operate:
  // the error preamp's gate near level 0 or 3 (the LMS's starting levels 24 and 232), the low and high
  // data preamps' near their thresholds. Calibrated at CAL_CODE instead, the nominal receiver at tt read
  // -1.14 mV at the pad at code -128 and +0.30 mV at +128 against the operating codes (ss: -2.16 and
  // +2.00 mV), since the preamp's gain falls at the outer levels' common mode, and the low data summers
  // -0.27 mV at -64. At 20 and 236 it reads -0.33 and +0.15 mV at -128 and +128, -0.22 mV at -64 and
  // +0.08 mV at +64; at 4 and 252 the error summers' errors vanish but the low data summers' grow to
  // -0.41 mV (offset bench, schematic, no mismatch).
  //
  // CAL_DIFFERENCE is the pad difference that DATA_OUTER_CODE stands for: 10 steps, 9.85 mV at the pad
  // at 0.70 V. The nominal receiver at tt puts its thresholds 10.10 to 10.38 mV from their references
  // at code 64 and 19.23 to 20.12 mV at code 128 (offset bench, schematic), so the outer trims take out
  // 0.25 to 0.53 mV and -0.47 to +0.42 mV at the pad besides the mismatch; 11 steps would leave 0.45 to
  // 0.73 mV and 1.54 to 2.43 mV. Every code stays in range: the references from 20 to 236, the
  // threshold codes within 132 of zero.
  parameter logic [7:0] CAL_CODE = 8'd128,
  parameter logic [7:0] CAL_PLUS_CODE = 8'd236,
  parameter logic [7:0] CAL_MINUS_CODE = 8'd20,
  parameter logic [7:0] CAL_DIFFERENCE = 8'd10,
  parameter int CAL_NUDGE = 4,
  // Threshold codes, in eighths, that one weight code's DFE step moves at threshold code zero: the
  // model's DFE step over its threshold step is 4.71 at tt and 5.01 at ss (rx_preamp and rx_summer
  // benches, schematic). Each weights-on search starts half a DFE step from zero, where its level
  // puts the balance, so that the vernier's +-63 codes go to the offset and to this figure's error:
  // at weight 31 the search starts 78 codes out, where the model's balance lies 82 codes out at tt
  // and 90 at ss on the DAC's curve.
  parameter int DFE_SHIFT_EIGHTHS = 40,
  // A code change reaches the decisions about nine words later (deserialiser, word pairing and three
  // FIFO entries), so calibration and checks wait twelve.
  parameter int OFFSET_SETTLE = 12,
  parameter int CHECK_SETTLE = 12
) (
  input  logic clk,
  input  logic clk2g,
  input  logic rst_n,

  // register bus
  input  logic [9:0] reg_address,
  input  logic reg_write,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  // user data, symbol k of a word in bits 2k (b1) and 2k + 1 (b0), symbol 0 first
  input  logic [SLICES-1:0][31:0] tx_data,
  output logic [SLICES-1:0][31:0] rx_data,
  output logic rx_valid,
  output logic training_done,
  output logic training_failed,

  // serialiser inputs, slot 0 first
  output logic [SLICES-1:0][3:0] tx_msb,
  output logic [SLICES-1:0][3:0] tx_lsb,

  // deserialiser outputs of each slice (summers e0 e1 e2 ee o0 o1 o2 oe, q0 the oldest), valid from
  // the rising edge of its own 1 GHz clock
  input  logic [SLICES-1:0] rx_clock,
  input  logic [SLICES-1:0][7:0][3:0] rx_deser,

  // receiver controls and the training pattern asked of the far end (0 PRBS, 1 burst, 2 marker)
  output logic rx_enable,
  output logic rx_cal,
  output logic rx_divider_reset,
  output logic [1:0] training_pattern,

  // codes of each slice
  output logic [SLICES-1:0][3:0][7:0] reference_code,
  output logic [SLICES-1:0][7:0] calibration_code,
  output logic [SLICES-1:0][7:0][7:0] threshold_magnitude,
  output logic [SLICES-1:0][7:0] threshold_sign,
  output logic [SLICES-1:0][7:0][3:0] trim_magnitude,
  output logic [SLICES-1:0][7:0] trim_sign,
  output logic [SLICES-1:0][7:0][4:0] weight_code,
  output logic [SLICES-1:0][9:0] even_coarse,
  output logic [SLICES-1:0][4:0] even_fine,
  output logic [SLICES-1:0][9:0] odd_coarse,
  output logic [SLICES-1:0][4:0] odd_fine
);

  // Trim of a summer: the zero-code trim below a quarter of its kind's outer code, the outer-code trim
  // of the threshold's sign from three quarters on, and halfway between them in between. Codes are
  // sign and magnitude.
  function automatic logic [4:0] applied_trim(input logic [8:0] threshold, input logic [7:0] outer_code,
                                              input logic [4:0] zero, input logic [4:0] plus,
                                              input logic [4:0] minus);
    logic [4:0] outer;
    logic signed [5:0] zero_value, outer_value, value;
    outer = threshold[8] ? minus : plus;
    zero_value = zero[4] ? -$signed({2'b00, zero[3:0]}) : $signed({2'b00, zero[3:0]});
    outer_value = outer[4] ? -$signed({2'b00, outer[3:0]}) : $signed({2'b00, outer[3:0]});
    if (threshold[7:0] >= outer_code - (outer_code >> 2))
      value = outer_value;
    else if (threshold[7:0] >= (outer_code >> 2))
      value = (zero_value + outer_value) >>> 1;
    else
      value = zero_value;
    return (value < 0) ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
  endfunction

  // a vernier's signed value, up to 63 either way
  function automatic logic signed [7:0] vernier_value(input logic [6:0] code);
    return code[6] ? -$signed({2'b00, code[5:0]}) : $signed({2'b00, code[5:0]});
  endfunction

  // vernier of a summer, chosen as its trim is
  function automatic logic signed [7:0] applied_vernier(input logic [8:0] threshold, input logic [7:0] outer_code,
                                                       input logic [6:0] zero, input logic [6:0] plus,
                                                       input logic [6:0] minus);
    logic signed [7:0] outer;
    outer = vernier_value(threshold[8] ? minus : plus);
    if (threshold[7:0] >= outer_code - (outer_code >> 2))
      return outer;
    else if (threshold[7:0] >= (outer_code >> 2))
      return (vernier_value(zero) + outer) >>> 1;
    return vernier_value(zero);
  endfunction

  // threshold code moved by a vernier and a change, held within +-255
  function automatic logic [8:0] moved_threshold(input logic [8:0] threshold, input logic signed [7:0] vernier,
                                                 input logic [7:0] change);
    logic signed [10:0] value;
    value = threshold[8] ? -$signed({3'b000, threshold[7:0]}) : $signed({3'b000, threshold[7:0]});
    value = value + 11'(vernier) + (change[7] ? -$signed({4'b0000, change[6:0]}) : $signed({4'b0000, change[6:0]}));
    if (value > 11'sd255)
      value = 11'sd255;
    else if (value < -11'sd255)
      value = -11'sd255;
    return (value < 0) ? {1'b1, 8'(-value)} : {1'b0, 8'(value)};
  endfunction

  // reset in the other clock domains
  logic rst2g_n;
  reset_sync transmit_reset (.clk(clk2g), .rst_n(rst_n), .synced_n(rst2g_n));

  // registers and sequencer
  logic train_start, transmit_prbs;
  logic [4:0] fine_per_coarse;
  logic busy, done, failed;
  logic [7:0] status;
  logic [31:0] training_words;

  logic offset_start, offset_fine, offset_active, offset_store;
  logic [1:0] offset_pass, store_pass, weights_search, store_search;
  logic strobe_start, data_checks;
  logic [1:0] strobe_mode;
  logic lms_start, lms_fresh, lms_adapt_weights;
  logic [1:0] lms_first_gear;
  logic align_start, align_done, align_failed;
  logic [3:0] align_cause;
  logic check_clear;

  logic [SLICES-1:0] gearbox_ready, fifo_error, offset_done, offset_failed, strobe_done, strobe_failed;
  logic [SLICES-1:0] lms_done, check_locked, check_errors;
  logic [SLICES-1:0][3:0] strobe_cause;
  logic [SLICES-1:0][7:0] slicer_failed, offset_sign;
  logic [SLICES-1:0][7:0][3:0] offset_magnitude;
  logic [SLICES-1:0][7:0][6:0] offset_vernier, vernier_zero, vernier_plus, vernier_minus;
  logic [SLICES-1:0][7:0][7:0] weights_change, dfe_change;

  logic [SLICES-1:0][3:0][7:0] lms_reference, reference;
  logic [SLICES-1:0][7:0][4:0] lms_weight, weight, trim_zero, trim_plus, trim_minus;
  logic [SLICES-1:0][7:0][8:0] threshold, lms_threshold;
  logic [SLICES-1:0][3:0] strobe_even_coarse, strobe_odd_coarse, even_count, odd_count;
  logic [SLICES-1:0][4:0] strobe_even_fine, strobe_odd_fine;
  logic [SLICES-1:0][1:0] strobe_pairing, pairing, word_delay, align_word_delay;
  logic [SLICES-1:0][3:0] slip, align_slip;
  logic [SLICES-1:0][15:0] prbs_errors;

  logic [SLICES-1:0] gearbox_valid, first_phase, phase_valid, marker_found;
  logic [SLICES-1:0][3:0] marker_slip;
  logic [SLICES-1:0][31:0] gearbox_data;

  train_seq #(.SLICES(SLICES)) sequencer (
    .clk(clk), .rst_n(rst_n), .train_start(train_start),
    .rx_enable(rx_enable), .cal(rx_cal), .divider_reset(rx_divider_reset), .training_pattern(training_pattern),
    .gearbox_ready(gearbox_ready), .fifo_error(fifo_error),
    .offset_start(offset_start), .offset_fine(offset_fine), .offset_active(offset_active),
    .offset_pass(offset_pass), .weights_search(weights_search), .offset_store(offset_store),
    .store_pass(store_pass), .store_search(store_search), .offset_done(offset_done),
    .offset_failed(offset_failed),
    .strobe_start(strobe_start), .strobe_mode(strobe_mode), .data_checks(data_checks),
    .strobe_done(strobe_done), .strobe_failed(strobe_failed), .strobe_cause(strobe_cause),
    .lms_start(lms_start), .lms_fresh(lms_fresh), .lms_adapt_weights(lms_adapt_weights),
    .lms_first_gear(lms_first_gear), .lms_done(lms_done),
    .align_start(align_start), .align_done(align_done), .align_failed(align_failed), .align_cause(align_cause),
    .check_clear(check_clear), .check_locked(check_locked), .check_errors(check_errors),
    .busy(busy), .done(done), .failed(failed), .status(status), .training_words(training_words));

  regs #(.SLICES(SLICES)) registers (
    .clk(clk), .rst_n(rst_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .train_start(train_start), .transmit_prbs(transmit_prbs), .fine_per_coarse(fine_per_coarse),
    .busy(busy), .done(done), .failed(failed), .status(status), .training_words(training_words),
    .slicer_failed(slicer_failed),
    .lms_reference(lms_reference), .lms_weight(lms_weight), .lms_threshold(lms_threshold),
    .strobe_even_coarse(strobe_even_coarse), .strobe_even_fine(strobe_even_fine),
    .strobe_odd_coarse(strobe_odd_coarse), .strobe_odd_fine(strobe_odd_fine), .strobe_pairing(strobe_pairing),
    .align_slip(align_slip), .align_word_delay(align_word_delay),
    .offset_store(offset_store), .store_pass(store_pass), .store_search(store_search),
    .offset_sign(offset_sign), .offset_magnitude(offset_magnitude), .offset_vernier(offset_vernier),
    .weights_change(weights_change), .prbs_errors(prbs_errors), .prbs_locked(check_locked),
    .reference(reference), .threshold(threshold), .trim_zero(trim_zero), .trim_plus(trim_plus),
    .trim_minus(trim_minus), .vernier_zero(vernier_zero), .vernier_plus(vernier_plus),
    .vernier_minus(vernier_minus), .dfe_change(dfe_change), .weight(weight), .even_coarse(even_count),
    .even_fine(even_fine), .odd_coarse(odd_count), .odd_fine(odd_fine), .pairing(pairing), .slip(slip), .word_delay(word_delay));

  word_align #(.SLICES(SLICES)) aligner (
    .clk(clk), .rst_n(rst_n), .start(align_start), .valid(gearbox_valid), .marker_found(marker_found),
    .marker_slip(marker_slip), .data(gearbox_data), .slip(align_slip), .word_delay(align_word_delay),
    .busy(), .done(align_done), .failed(align_failed), .cause(align_cause));

  assign training_done = done;
  assign training_failed = failed;
  assign rx_data = gearbox_data;
  assign rx_valid = (gearbox_valid == '1);

  // transmit pattern
  logic [31:0] prbs_word;
  prbs_gen #(.WIDTH(32)) transmit_prbs_gen (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .load(1'b0), .seed(7'h7f), .data(prbs_word));

  for (genvar s = 0; s < SLICES; s++) begin : slice
    logic rx_rst_n;
    logic [7:0] decision, even_middle, odd_middle, even_b1, even_b0, odd_b1, odd_b0;
    logic [15:0] middle;
    logic [15:0][1:0] level;
    logic [15:0] bubble, error;
    logic clear_checks, checks_clear;
    logic even_first_error, even_second_error, odd_first_error, odd_second_error, burst_stream_error, data_error;
    logic [7:0] trim_signs, raw_failed, failure_mask, stored_mask;
    logic [7:0][3:0] trim_magnitudes;
    logic [7:0][8:0] pass_code, calibration_threshold;
    logic weights_on, searched_odd, level_two;
    logic [7:0] held;

    // the write side of the FIFO is held while the divider is
    reset_sync receive_reset (.clk(rx_clock[s]), .rst_n(rst_n && !rx_divider_reset), .synced_n(rx_rst_n));

    tx_gearbox transmit (
      .clk(clk), .rst_n(rst_n), .data(transmit_prbs ? prbs_word : tx_data[s]),
      .clk2g(clk2g), .rst2g_n(rst2g_n), .msb(tx_msb[s]), .lsb(tx_lsb[s]));

    rx_gearbox receive (
      .rx_clock(rx_clock[s]), .rx_rst_n(rx_rst_n), .deser(rx_deser[s]),
      .clk(clk), .rst_n(rst_n), .restart(rx_divider_reset),
      .pairing(pairing[s]), .slip(slip[s]), .word_delay(word_delay[s]),
      .ready(gearbox_ready[s]), .fifo_error(fifo_error[s]),
      .phase_valid(phase_valid[s]), .decision(decision), .even_middle(even_middle), .odd_middle(odd_middle),
      .even_b1(even_b1), .even_b0(even_b0), .odd_b1(odd_b1), .odd_b0(odd_b0), .middle(middle),
      .valid(gearbox_valid[s]), .first_phase(first_phase[s]), .level(level), .bubble(bubble), .error(error),
      .data(gearbox_data[s]), .marker_found(marker_found[s]), .marker_slip(marker_slip[s]));

    // checkers: each phase's middle slicer on the burst, or its b1 and b0 streams of the PRBS (each
    // a PRBS7 again); the burst's middle slicers paired into words; the whole word
    assign checks_clear = clear_checks || check_clear;

    prbs_check #(.WIDTH(8)) even_first (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(phase_valid[s]),
      .data(data_checks ? even_b1 : even_middle), .locked(), .word_error(even_first_error), .error_count());
    prbs_check #(.WIDTH(8)) even_second (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(phase_valid[s]), .data(even_b0), .locked(),
      .word_error(even_second_error), .error_count());
    prbs_check #(.WIDTH(8)) odd_first (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(phase_valid[s]),
      .data(data_checks ? odd_b1 : odd_middle), .locked(), .word_error(odd_first_error), .error_count());
    prbs_check #(.WIDTH(8)) odd_second (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(phase_valid[s]), .data(odd_b0), .locked(),
      .word_error(odd_second_error), .error_count());
    prbs_check #(.WIDTH(16)) burst_stream (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(phase_valid[s]), .data(middle), .locked(),
      .word_error(burst_stream_error), .error_count());
    prbs_check #(.WIDTH(32)) word_check (
      .clk(clk), .rst_n(rst_n), .clear(checks_clear), .valid(gearbox_valid[s]), .data(gearbox_data[s]),
      .locked(check_locked[s]), .word_error(data_error), .error_count(prbs_errors[s]));
    assign check_errors[s] = (prbs_errors[s] != 16'd0);

    // With the weights on, one phase is searched while the other's data slicers hold level 1 (low
    // slicer high, middle and high low) or level 2 (middle high too) at full-scale threshold codes,
    // with their own weights at zero so that the searched phase's decisions can't move them.
    assign weights_on = offset_active && offset_pass == 2'd3;
    assign searched_odd = weights_search[1];
    assign level_two = weights_search[0];
    assign held = weights_on ? (searched_odd ? 8'h0f : 8'hf0) : 8'h00;

    // each summer's code in a pass: zero, or its kind's outer code of the pass's sign (the middle data
    // summers' outer trims are not applied, but their search at the data code stays in range); with
    // the weights on, half its DFE step up against level 1's term and down against level 2's
    for (genvar k = 0; k < 8; k++) begin : pass
      localparam logic [7:0] OUTER = (k % 4 == 3) ? ERROR_OUTER_CODE : DATA_OUTER_CODE;
      logic [13:0] scaled;
      logic [7:0] shift;
      assign scaled = 14'(weight[s][k]) * 14'(DFE_SHIFT_EIGHTHS) + 14'd8;
      assign shift = (scaled[13:4] > 10'd255) ? 8'd255 : scaled[11:4];
      always_comb
        case (offset_pass)
          2'd1: pass_code[k] = {1'b0, OUTER};
          2'd2: pass_code[k] = {1'b1, OUTER};
          2'd3: pass_code[k] = {level_two, shift};
          default: pass_code[k] = 9'd0;
        endcase
    end

    offset_cal #(.SLICERS(8), .VOTES(3), .SETTLE(OFFSET_SETTLE), .NUDGE(CAL_NUDGE)) calibration (
      .clk(clk), .rst_n(rst_n), .start(offset_start), .fine_only(offset_fine), .code(pass_code),
      .decision(decision), .threshold(calibration_threshold), .trim_sign(trim_signs),
      .trim_magnitude(trim_magnitudes), .vernier(offset_vernier[s]), .busy(), .done(offset_done[s]),
      .failed(), .slicer_failed(raw_failed));
    assign offset_sign[s] = trim_signs;
    assign offset_magnitude[s] = trim_magnitudes;

    // a held slicer's search runs to the end of its range and is not a failure
    assign failure_mask = ~held;
    assign offset_failed[s] = ((raw_failed & failure_mask) != '0);
    assign stored_mask = (store_pass != 2'd3) ? 8'hff : store_search[1] ? 8'hf0 : 8'h0f;

    // Each pass's flags are kept when it is stored. The first weights-on search of a phase is kept
    // until the second, and the mean of the two less the zero-code vernier is the change.
    logic [7:0][6:0] first_search;
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        slicer_failed[s] <= '0;
        first_search <= '0;
      end else if (offset_store) begin
        slicer_failed[s] <= raw_failed & stored_mask;
        if (store_pass == 2'd3 && !store_search[0])
          first_search <= offset_vernier[s];
      end

    for (genvar k = 0; k < 8; k++) begin : change
      logic signed [7:0] mean, difference;
      assign mean = (vernier_value(first_search[k]) + vernier_value(offset_vernier[s][k])) >>> 1;
      assign difference = mean - vernier_value(vernier_zero[s][k]);
      assign weights_change[s][k] = (difference < 0) ? {1'b1, 7'(-difference)} : {1'b0, 7'(difference)};
    end

    lms adaptation (
      .clk(clk), .rst_n(rst_n), .start(lms_start), .fresh(lms_fresh), .adapt_weights(lms_adapt_weights),
      .first_gear(lms_first_gear), .valid(gearbox_valid[s]), .first_phase(first_phase[s]), .level(level),
      .bubble(bubble), .error(error), .busy(), .done(lms_done[s]),
      .vref(lms_reference[s][0]), .vref_low(lms_reference[s][1]), .vref_high(lms_reference[s][2]),
      .vref_error(lms_reference[s][3]), .weight(lms_weight[s]), .threshold(lms_threshold[s]));

    strobe_train #(.SETTLE_WORDS(CHECK_SETTLE)) sampling (
      .clk(clk), .rst_n(rst_n), .start(strobe_start), .mode(strobe_mode), .fine_per_coarse(fine_per_coarse),
      .clear_checks(clear_checks), .check_valid(phase_valid[s]),
      .even_error(even_first_error || (data_checks && even_second_error)),
      .odd_error(odd_first_error || (data_checks && odd_second_error)),
      .stream_error(data_checks ? data_error : burst_stream_error),
      .pairing(strobe_pairing[s]), .even_coarse(strobe_even_coarse[s]), .even_fine(strobe_even_fine[s]),
      .odd_coarse(strobe_odd_coarse[s]), .odd_fine(strobe_odd_fine[s]),
      .busy(), .done(strobe_done[s]), .failed(strobe_failed[s]), .cause(strobe_cause[s]));

    // codes to the slice: under calibration the calibration reference on the pass's code, the data
    // references the difference from it against the pass's sign and the error reference twice as far
    logic [7:0] centre, data_reference, error_reference;
    assign centre = (offset_pass == 2'd1) ? CAL_PLUS_CODE : (offset_pass == 2'd2) ? CAL_MINUS_CODE : CAL_CODE;
    assign data_reference = (offset_pass == 2'd1) ? centre - CAL_DIFFERENCE
                          : (offset_pass == 2'd2) ? centre + CAL_DIFFERENCE : centre;
    assign error_reference = (offset_pass == 2'd1) ? centre - 8'(2 * CAL_DIFFERENCE)
                           : (offset_pass == 2'd2) ? centre + 8'(2 * CAL_DIFFERENCE) : centre;
    assign reference_code[s] = offset_active ? {error_reference, {3{data_reference}}} : reference[s];
    assign calibration_code[s] = offset_active ? centre : CAL_CODE;

    // Each summer in operation takes its trim and vernier for its threshold code, and the vernier's
    // change with the weights on. Under calibration the passes take offset_cal's codes with every
    // weight at zero; with the weights on, the trims at code zero, the held data slicers their
    // full-scale codes and the searched summers their trained weights.
    for (genvar k = 0; k < 8; k++) begin : summer
      localparam logic [7:0] OUTER = (k % 4 == 3) ? ERROR_OUTER_CODE : DATA_OUTER_CODE;
      logic [8:0] operating, held_code, applied_threshold;
      logic [4:0] trim;
      assign operating = moved_threshold(threshold[s][k], applied_vernier(threshold[s][k], OUTER, vernier_zero[s][k],
                                                                          vernier_plus[s][k], vernier_minus[s][k]),
                                         dfe_change[s][k]);
      assign held_code = (k % 4 == 0) ? {1'b1, 8'd255} : (k % 4 == 1) ? {level_two, 8'd255} : {1'b0, 8'd255};
      assign applied_threshold = (held[k] && k % 4 != 3) ? held_code
                               : offset_active ? calibration_threshold[k] : operating;
      assign threshold_magnitude[s][k] = applied_threshold[7:0];
      assign threshold_sign[s][k] = applied_threshold[8];

      assign trim = weights_on ? trim_zero[s][k]
                  : offset_active ? {trim_signs[k], trim_magnitudes[k]}
                  : applied_trim(threshold[s][k], OUTER, trim_zero[s][k], trim_plus[s][k], trim_minus[s][k]);
      assign trim_sign[s][k] = trim[4];
      assign trim_magnitude[s][k] = trim[3:0];
      assign weight_code[s][k] = (offset_active && !weights_on) || held[k] ? 5'd0 : weight[s][k];
    end

    // thermometer coarse codes: cell k is on for coarse codes k and above
    for (genvar k = 1; k <= 10; k++) begin : coarse_cell
      assign even_coarse[s][k - 1] = (even_count[s] >= 4'(k));
      assign odd_coarse[s][k - 1] = (odd_count[s] >= 4'(k));
    end
  end

endmodule

`default_nettype wire
