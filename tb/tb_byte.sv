// Byte bench: the RTL closed around the real-number model of eight slices, their channels, the far
// end and the write path. One case a run (+case=NAME, +params=FILE). A training case must end in
// done, deliver the sent words in every slice with one latency, write without error, leave every
// slicer trimmed within a step (and the noise) at threshold zero and at both outer codes, and its
// vernier within two threshold codes (and the noise) there and with the DFE weights on. The
// calibration case must end in failed with the offset step's status and flag its one slicer.
`timescale 1ps/1fs
`default_nettype none

module tb_byte;

  import model_pkg::*;
  import channel_pkg::*;

  // the outer codes of the data and error summers, and the calibration reference's difference that the
  // data code stands for, in reference steps (the error code stands for twice it)
  localparam int DATA_OUTER = 64;
  localparam int ERROR_OUTER = 128;
  localparam int CAL_DIFFERENCE = 10;
  localparam int TRAIN_LIMIT_WORDS = 40000;
  localparam int CHECK_WORDS = 256;
  // the eye is taken over the first 128 samples of each slicer in the check, as the lane takes it
  // (model_pkg's EYE_SAMPLES); the watch ends after EYE_WORDS words, which hold more than that
  localparam int EYE_WORDS = 20;

  int checks = 0, failures = 0;
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // clocks, edges lined up
  logic clk = 1'b0, clk2g = 1'b0, rst_n = 1'b1;
  always #1000 clk = ~clk;
  always #250 clk2g = ~clk2g;

  // logic
  logic [9:0] reg_address = '0;
  logic reg_write = 1'b0;
  logic [31:0] reg_write_data = '0, reg_read_data;
  logic [7:0][31:0] tx_data = '0, rx_data;
  logic rx_valid, training_done, training_failed, rx_enable, rx_cal, rx_divider_reset;
  logic [7:0][3:0] tx_msb, tx_lsb;
  logic [7:0] rx_clock;
  logic [7:0][7:0][3:0] rx_deser;
  logic [1:0] training_pattern;
  logic [7:0][3:0][7:0] reference_code;
  logic [7:0][7:0] calibration_code;
  logic [7:0][7:0][7:0] threshold_magnitude;
  logic [7:0][7:0] threshold_sign, trim_sign;
  logic [7:0][7:0][3:0] trim_magnitude;
  logic [7:0][7:0][4:0] weight_code;
  logic [7:0][9:0] even_coarse, odd_coarse;
  logic [7:0][4:0] even_fine, odd_fine;

  // With +codes=FILE the code slice takes that file's codes once training has ended, in place of its
  // own, so that its eye is taken on the codes that a transistor lane ran with.
  bit applied = 1'b0;
  int code_slice = 0;
  logic [3:0][7:0] file_reference;
  logic [7:0][7:0] file_threshold_magnitude;
  logic [7:0] file_threshold_sign, file_trim_sign;
  logic [7:0][3:0] file_trim_magnitude;
  logic [7:0][4:0] file_weight;
  logic [9:0] file_even_coarse, file_odd_coarse;
  logic [4:0] file_even_fine, file_odd_fine;

  escarp_byte #(.DATA_OUTER_CODE(8'(DATA_OUTER)), .ERROR_OUTER_CODE(8'(ERROR_OUTER)),
                .CAL_DIFFERENCE(8'(CAL_DIFFERENCE))) dut (
    .clk(clk), .clk2g(clk2g), .rst_n(rst_n), .reg_address(reg_address), .reg_write(reg_write),
    .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .tx_data(tx_data), .rx_data(rx_data),
    .rx_valid(rx_valid), .training_done(training_done), .training_failed(training_failed), .tx_msb(tx_msb),
    .tx_lsb(tx_lsb), .rx_clock(rx_clock), .rx_deser(rx_deser), .rx_enable(rx_enable), .rx_cal(rx_cal),
    .rx_divider_reset(rx_divider_reset), .training_pattern(training_pattern), .reference_code(reference_code),
    .calibration_code(calibration_code),
    .threshold_magnitude(threshold_magnitude), .threshold_sign(threshold_sign), .trim_magnitude(trim_magnitude),
    .trim_sign(trim_sign), .weight_code(weight_code), .even_coarse(even_coarse), .even_fine(even_fine),
    .odd_coarse(odd_coarse), .odd_fine(odd_fine));

  // model
  logic run = 1'b0, strobe;
  far_end ends (.run(run), .pattern(training_pattern), .strobe(strobe));

  logic [7:0] clk1g;
  real even_delay_ps [8], odd_delay_ps [8];
  for (genvar i = 0; i < 8; i++) begin : slice
    logic use_file;
    assign use_file = applied && i == code_slice;
    rx_slice_model #(.SLICE(i)) receiver (
      .strobe(strobe), .enable(rx_enable), .cal(rx_cal), .divider_reset(rx_divider_reset),
      .reference_code(use_file ? file_reference : reference_code[i]), .calibration_code(calibration_code[i]),
      .threshold_magnitude(use_file ? file_threshold_magnitude : threshold_magnitude[i]),
      .threshold_sign(use_file ? file_threshold_sign : threshold_sign[i]),
      .trim_magnitude(use_file ? file_trim_magnitude : trim_magnitude[i]),
      .trim_sign(use_file ? file_trim_sign : trim_sign[i]), .weight_code(use_file ? file_weight : weight_code[i]),
      .even_coarse(use_file ? file_even_coarse : even_coarse[i]), .even_fine(use_file ? file_even_fine : even_fine[i]),
      .odd_coarse(use_file ? file_odd_coarse : odd_coarse[i]), .odd_fine(use_file ? file_odd_fine : odd_fine[i]),
      .clk1g(clk1g[i]), .deser(rx_deser[i]),
      .even_delay_ps(even_delay_ps[i]), .odd_delay_ps(odd_delay_ps[i]));
    // the deserialiser outputs hold while clk1g is high, so the logic takes them at its falling edge
    assign rx_clock[i] = ~clk1g[i];
  end

  logic write_clear = 1'b1;
  int write_errors [8], write_symbols [8];
  logic [7:0] write_locked;
  write_path writes (.clk2g(clk2g), .msb(tx_msb), .lsb(tx_lsb), .clear(write_clear), .errors(write_errors),
                     .symbols(write_symbols), .locked(write_locked));

  // training steps as they pass, with slice 0's codes
  always @(dut.sequencer.step)
    $display("%9.3f us: step %0d, slice 0 references %0d %0d %0d %0d, weights %0d %0d %0d / %0d %0d %0d, delays %0d/%0d %0d/%0d, pairing %0d",
             $realtime * 1.0e-6, dut.sequencer.step, reference_code[0][0], reference_code[0][1],
             reference_code[0][2], reference_code[0][3], weight_code[0][0], weight_code[0][1], weight_code[0][2],
             weight_code[0][4], weight_code[0][5], weight_code[0][6], $countones(even_coarse[0]), even_fine[0],
             $countones(odd_coarse[0]), odd_fine[0], dut.slice[0].receive.pairing);

  // coarse scan results as the step ends
  for (genvar i = 0; i < 8; i++) begin : scan
    always @(dut.sequencer.step)
      if (dut.sequencer.step == 6)
        $display("           slice %0d coarse scan: even clean %b, odd clean %b", i, dut.slice[i].sampling.even_pass,
                 dut.slice[i].sampling.odd_pass);
  end

  // While the verniers are searched with the weights on, the held phase's data slicers decide level
  // 1 in the first search of each phase and level 2 in the second, with their weights at zero, and
  // the searched summers carry their trained weights; counted at each vote of slice calibrations.
  int held_votes = 0, held_wrong = 0;
  for (genvar i = 0; i < 8; i++) begin : held_watch
    always @(posedge clk)
      if (int'(dut.sequencer.step) == 12 && dut.slice[i].calibration.state == 2'd2) begin
        int held_level, wanted;
        bit odd_held;
        odd_held = !dut.sequencer.search[1];
        wanted = dut.sequencer.search[0] ? 2 : 1;
        held_level = odd_held ? int'(slice[i].receiver.decision[4]) + int'(slice[i].receiver.decision[5])
                                + int'(slice[i].receiver.decision[6])
                              : int'(slice[i].receiver.decision[0]) + int'(slice[i].receiver.decision[1])
                                + int'(slice[i].receiver.decision[2]);
        held_votes++;
        for (int k = 0; k < 8; k++)
          if ((k >= 4) == odd_held ? weight_code[i][k] != 5'd0 : (k % 4 != 3 && weight_code[i][k] == 5'd0))
            held_wrong++;
        if (held_level != wanted)
          held_wrong++;
      end
  end

  // a run can be cut short for a look at its first steps
  real stop_us;
  initial
    if ($value$plusargs("stop_us=%f", stop_us)) begin
      #(stop_us * 1.0e6);
      $display("stopped at %.3f us", stop_us);
      $finish;
    end

  // with +trace=STEP (and +trace_slice=S), each word of that training step on one slice
  int trace_step = -1, trace_slice = 0;
  string sample_path;
  initial begin
    void'($value$plusargs("code_slice=%d", code_slice));
    // with +samples=FILE, the code slice's data slicer samples while the eye is watched
    if ($value$plusargs("samples=%s", sample_path)) begin
      sample_file = $fopen(sample_path, "w");
      if (sample_file == 0) $fatal(1, "no sample file %s", sample_path);
      dump_slice = code_slice;
    end
    void'($value$plusargs("trace=%d", trace_step));
    void'($value$plusargs("trace_slice=%d", trace_slice));
  end
  for (genvar i = 0; i < 8; i++) begin : trace
    always @(posedge clk)
      if (i == trace_slice && int'(dut.sequencer.step) == trace_step)
        $display("%9.3f us: slice %0d trim %b %0d decision %b, middle %b %b, data %h, burst errors %b %b, stream %b, pairing %0d, references %0d %0d %0d %0d, weights %0d %0d, delays %.1f %.1f",
                 $realtime * 1.0e-6, i, trim_sign[i][0], trim_magnitude[i][0], dut.slice[i].decision[0],
                 dut.slice[i].even_middle, dut.slice[i].odd_middle, rx_data[i], dut.slice[i].even_first_error,
                 dut.slice[i].odd_first_error, dut.slice[i].burst_stream_error, dut.slice[i].receive.pairing,
                 reference_code[i][0], reference_code[i][1], reference_code[i][2], reference_code[i][3],
                 weight_code[i][1], weight_code[i][5], even_delay_ps[i], odd_delay_ps[i]);
  end

  // register bus
  task automatic write_register(input logic [9:0] where, input logic [31:0] value);
    @(negedge clk);
    reg_address = where;
    reg_write_data = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [9:0] where, output logic [31:0] value);
    @(negedge clk);
    reg_address = where;
    #1;
    value = reg_read_data;
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // trim of a 5-bit sign and magnitude code
  function automatic real trim_of(input logic [4:0] code);
    return trim_mv(code[4], code[3:0]);
  endfunction

  // signed value of a sign and magnitude code of 7 or 8 bits
  function automatic int vernier_of(input logic [7:0] code, input int bits);
    logic [7:0] magnitude_bits;
    magnitude_bits = code & ~(8'hff << (bits - 1));
    return code[bits - 1] ? -int'(magnitude_bits) : int'(magnitude_bits);
  endfunction

  // a summer's threshold DAC at a signed code, and its step there
  function automatic real code_mv(input int code, input real gain_error);
    int clamped;
    clamped = (code > 255) ? 255 : (code < -255) ? -255 : code;
    return threshold_mv(clamped < 0, 8'((clamped < 0) ? -clamped : clamped), gain_error);
  endfunction

  function automatic real step_mv(input int code, input real gain_error);
    return magnitude(code_mv(code + 1, gain_error) - code_mv(code, gain_error));
  endfunction

  // a codes file of one slice: 'references R R R R', 'strobe even C F', 'strobe odd C F' and eight
  // 'summer K THRESHOLD TRIM WEIGHT' lines, signed values as the lane's codes file holds them
  function automatic bit read_codes(input string path);
    int file, found, k, threshold, trim, weight, coarse, fine, lines;
    int reference [4];
    string word, phase;
    file = $fopen(path, "r");
    if (file == 0)
      return 1'b0;
    lines = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", word);
      if (found != 1)
        break;
      if (word == "references") begin
        if ($fscanf(file, "%d %d %d %d", reference[0], reference[1], reference[2], reference[3]) != 4)
          return 1'b0;
        for (int r = 0; r < 4; r++) begin
          if (reference[r] < 0 || reference[r] > 255)
            return 1'b0;
          file_reference[r] = 8'(reference[r]);
        end
      end else if (word == "strobe") begin
        if ($fscanf(file, "%s %d %d", phase, coarse, fine) != 3 || coarse < 0 || coarse > 10 || fine < 0 || fine > 31)
          return 1'b0;
        if (phase == "even") begin
          file_even_coarse = 10'((1 << coarse) - 1);
          file_even_fine = 5'(fine);
        end else if (phase == "odd") begin
          file_odd_coarse = 10'((1 << coarse) - 1);
          file_odd_fine = 5'(fine);
        end else
          return 1'b0;
      end else if (word == "summer") begin
        if ($fscanf(file, "%d %d %d %d", k, threshold, trim, weight) != 4 || k < 0 || k > 7 || threshold < -255
            || threshold > 255 || trim < -15 || trim > 15 || weight < 0 || weight > 31)
          return 1'b0;
        file_threshold_sign[k] = threshold < 0;
        file_threshold_magnitude[k] = 8'((threshold < 0) ? -threshold : threshold);
        file_trim_sign[k] = trim < 0;
        file_trim_magnitude[k] = 4'((trim < 0) ? -trim : trim);
        file_weight[k] = 5'(weight);
      end else
        return 1'b0;
      lines++;
    end
    $fclose(file);
    return lines == 11;
  endfunction

  // case
  string case_name, parameter_file, code_path;
  int lane_skew [8] = '{0, 17, -9, 30, 4, -21, 12, 40};
  // lanes spread over most of a UI, so that the slices' sampling delays differ by as much
  int lane_spread [8] = '{0, 95, 25, 110, 50, 80, 10, 65};
  int divider_skew [8] = '{0, 60, 130, 250, 20, 310, 90, 180};

  initial begin
    logic [31:0] value;
    int words, latency [8], wrong_words, status;
    bit expect_failure, spread_lanes;
    int ideal_slice;
    real training_us, released_us, tolerance, centring;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params");
    if (load(parameter_file) < 0) $fatal(1, "model parameters unreadable");
    build();

    // mismatch and skews of the case, from a fixed seed
    spread_lanes = case_name == "lanes_most_of_ui";
    seed(64'd20261219);
    for (int i = 0; i < 8; i++) begin
      lane_skew_ps[i] = real'(spread_lanes ? lane_spread[i] : lane_skew[i]);
      divider_skew_ps[i] = real'(divider_skew[i]);
      for (int k = 0; k < 8; k++) begin
        offset_mv[i][k] = offset_sigma_mv * gaussian();
        threshold_gain[i][k] = threshold_gain_sigma * gaussian();
      end
    end
    // the slice that the transistor lane stands for has no mismatch there, so with +ideal_slice=N it
    // has none here either and trains the trims that the lane needs; the draws above stay the same
    if ($value$plusargs("ideal_slice=%d", ideal_slice))
      for (int k = 0; k < 8; k++) begin
        offset_mv[ideal_slice][k] = 0.0;
        threshold_gain[ideal_slice][k] = 0.0;
      end
    strobe_skew_ps = 0.0;
    expect_failure = 1'b0;
    case (case_name)
      "typical", "slow", "slow_doubled", "lanes_most_of_ui": ;
      "strobe_half_ui": strobe_skew_ps = UI_PS / 2.0;
      "offset_beyond_trim": begin
        // past the trim range on slice 2's middle even slicer
        offset_mv[2][1] = 20.0 * trim_step_mv;
        expect_failure = 1'b1;
      end
      default: $fatal(1, "no case %s", case_name);
    endcase
    $display("case %s: parameters %s, trim step %.3f mV, offset sigma %.2f mV, strobe skew %.1f ps",
             case_name, parameter_file, trim_step_mv, offset_sigma_mv, strobe_skew_ps);

    // reset, far end running from the start
    #1;
    rst_n = 1'b0;
    run = 1'b1;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    released_us = $realtime * 1.0e-6;
    repeat (4) @(negedge clk);

    // training, transmitting PRBS7, 24 fine codes a coarse step
    write_register(10'h000, 32'h0000_1803);
    words = 0;
    while (!training_done && !training_failed && words < TRAIN_LIMIT_WORDS) begin
      @(negedge clk);
      words++;
    end
    check(training_done || training_failed, $sformatf("training ends within %0d words", TRAIN_LIMIT_WORDS));
    training_us = $realtime * 1.0e-6 - released_us;
    read_register(10'h001, value);
    status = int'(value[15:8]);
    read_register(10'h002, value);
    $display("training: done %b failed %b status %02h, %.3f us from the release of reset (%0d word clocks from the start)",
             training_done, training_failed, status, training_us, value);

    // codes found
    for (int i = 0; i < 8; i++) begin
      read_register(10'h100 + 10'(16 * i + 10), value);
      $display("slice %0d: references %0d %0d %0d %0d, weights %0d %0d %0d / %0d %0d %0d, delays even %0d/%0d (%.1f ps) odd %0d/%0d (%.1f ps), pairing %0d slip %0d word delay %0d",
               i, reference_code[i][0], reference_code[i][1], reference_code[i][2], reference_code[i][3],
               weight_code[i][0], weight_code[i][1], weight_code[i][2], weight_code[i][4], weight_code[i][5],
               weight_code[i][6], $countones(even_coarse[i]), even_fine[i], even_delay_ps[i],
               $countones(odd_coarse[i]), odd_fine[i], odd_delay_ps[i], value[1:0], value[7:4], value[9:8]);
    end

    // the spread lanes' own premise, sampling delays that differ by most of a UI
    if (spread_lanes) begin
      real earliest, latest;
      earliest = even_delay_ps[0];
      latest = even_delay_ps[0];
      for (int i = 1; i < 8; i++) begin
        if (even_delay_ps[i] < earliest)
          earliest = even_delay_ps[i];
        if (even_delay_ps[i] > latest)
          latest = even_delay_ps[i];
      end
      $display("sampling_delay_spread_ps = %.1f", latest - earliest);
      check(latest - earliest >= 0.6 * UI_PS,
            $sformatf("sampling delays differ by %.1f ps, less than 0.6 UI", latest - earliest));
    end

    // the codes applied to one slice's ports, as the lane takes them (signed values from sign and magnitude)
    begin
      string names [8] = '{"e0", "e1", "e2", "ee", "o0", "o1", "o2", "oe"};
      read_register(10'h100 + 10'(16 * code_slice + 10), value);
      $display("code slice %0d references %0d %0d %0d %0d pairing %0d", code_slice, reference_code[code_slice][0],
               reference_code[code_slice][1], reference_code[code_slice][2], reference_code[code_slice][3], value[1:0]);
      $display("code slice %0d strobe even %0d %0d %b %.2f", code_slice, $countones(even_coarse[code_slice]),
               even_fine[code_slice], even_coarse[code_slice], even_delay_ps[code_slice]);
      $display("code slice %0d strobe odd %0d %0d %b %.2f", code_slice, $countones(odd_coarse[code_slice]),
               odd_fine[code_slice], odd_coarse[code_slice], odd_delay_ps[code_slice]);
      for (int k = 0; k < 8; k++)
        $display("code slice %0d summer %s %0d %0d %0d", code_slice, names[k],
                 threshold_sign[code_slice][k] ? -int'(threshold_magnitude[code_slice][k])
                                               : int'(threshold_magnitude[code_slice][k]),
                 trim_sign[code_slice][k] ? -int'(trim_magnitude[code_slice][k]) : int'(trim_magnitude[code_slice][k]),
                 int'(weight_code[code_slice][k]));
    end

    if ($value$plusargs("codes=%s", code_path)) begin
      if (!read_codes(code_path)) $fatal(1, "codes file %s unreadable", code_path);
      applied = 1'b1;
      $display("code slice %0d takes the codes of %s from %.3f us", code_slice, code_path, $realtime * 1.0e-6);
    end

    if (expect_failure) begin
      check(training_failed && !training_done, "calibration beyond the trim range ends in failed");
      check(status == 8'h22, $sformatf("status %02h, expected 22 (offset step, out of range)", status));
      read_register(10'h003, value);
      check(value == 32'h0002_0000, $sformatf("slicer flags of slices 0 to 3 %08h, expected 00020000", value));
      read_register(10'h004, value);
      check(value == 32'h0, $sformatf("slicer flags of slices 4 to 7 %08h, expected 0", value));
    end else begin
      check(training_done && !training_failed, $sformatf("training ends in done (status %02h)", status));
      $display("training_us = %.3f", training_us);

      // trims at threshold zero and at both outer codes of each summer's kind, from the registers; a trim
      // leaves at most a step, and the noise at its last decision can cost up to three sigma more. At an
      // outer code the threshold is to lie the calibration difference from the reference, twice it for
      // an error summer. The search's half-step move
      // centres the zero-code residuals: on the side of each offset they average near zero, where the
      // last code that does not flip alone would leave them half a step over.
      tolerance = trim_step_mv + 3.0 * noise_mv;
      centring = 0.0;
      for (int i = 0; i < 8; i++) begin
        logic [31:0] outer [3];
        logic [31:0] summer [8];
        for (int r = 0; r < 3; r++)
          read_register(10'h100 + 10'(16 * i + 11 + r), outer[r]);
        for (int k = 0; k < 8; k++)
          read_register(10'h100 + 10'(16 * i + 1 + k), summer[k]);
        for (int k = 0; k < 8; k++) begin
          logic [4:0] zero, plus, minus;
          real left, difference_mv;
          int outer_code;
          outer_code = (k % 4 == 3) ? ERROR_OUTER : DATA_OUTER;
          difference_mv = real'((k % 4 == 3) ? 2 * CAL_DIFFERENCE : CAL_DIFFERENCE) * vref_step_mv;
          zero = summer[k][13:9];
          plus = outer[k / 3][10 * (k % 3) +: 5];
          minus = outer[k / 3][10 * (k % 3) + 5 +: 5];
          left = offset_mv[i][k] + trim_of(zero);
          centring += (offset_mv[i][k] < 0.0) ? -left : left;
          check(magnitude(left) <= tolerance,
                $sformatf("slice %0d summer %0d: %.2f mV left at threshold zero (offset %.2f mV)", i, k, left,
                          offset_mv[i][k]));
          left = offset_mv[i][k] + threshold_mv(1'b0, 8'(outer_code), threshold_gain[i][k]) + trim_of(plus)
                 - difference_mv;
          check(magnitude(left) <= tolerance,
                $sformatf("slice %0d summer %0d: %.2f mV left at threshold +%0d", i, k, left, outer_code));
          left = offset_mv[i][k] + threshold_mv(1'b1, 8'(outer_code), threshold_gain[i][k]) + trim_of(minus)
                 + difference_mv;
          check(magnitude(left) <= tolerance,
                $sformatf("slice %0d summer %0d: %.2f mV left at threshold -%0d", i, k, left, outer_code));
        end
      end
      centring = centring / 64.0;
      $display("zero_code_residual_on_offset_side_mv = %.3f", centring);
      check(magnitude(centring) <= 0.3 * trim_step_mv,
            $sformatf("zero-code residuals average %.2f mV on the side of their offsets, more than 0.3 step", centring));

      // Verniers: each leaves less than two of its threshold codes and the noise, at threshold zero
      // and at both outer codes, and so does each with its change with the weights on, which the
      // model, without the DFE's own offsets, should find near zero. Residuals at the pad.
      begin
        real trim_square, vernier_square, weights_square, largest_change;
        trim_square = 0.0;
        vernier_square = 0.0;
        weights_square = 0.0;
        largest_change = 0.0;
        for (int i = 0; i < 8; i++) begin
          logic [31:0] outer [3];
          logic [31:0] summer [8];
          logic [31:0] verniers [8];
          for (int r = 0; r < 3; r++)
            read_register(10'h100 + 10'(16 * i + 11 + r), outer[r]);
          for (int k = 0; k < 8; k++) begin
            read_register(10'h100 + 10'(16 * i + 1 + k), summer[k]);
            read_register(10'h200 + 10'(16 * i + k), verniers[k]);
          end
          for (int k = 0; k < 8; k++) begin
            int outer_code, zero_vernier, plus_vernier, minus_vernier, change;
            real gain, difference_mv, trim_zero_mv, left, allowed, change_mv;
            outer_code = (k % 4 == 3) ? ERROR_OUTER : DATA_OUTER;
            difference_mv = real'((k % 4 == 3) ? 2 * CAL_DIFFERENCE : CAL_DIFFERENCE) * vref_step_mv;
            gain = threshold_gain[i][k];
            zero_vernier = vernier_of({1'b0, verniers[k][6:0]}, 7);
            plus_vernier = vernier_of({1'b0, verniers[k][14:8]}, 7);
            minus_vernier = vernier_of({1'b0, verniers[k][22:16]}, 7);
            change = vernier_of(verniers[k][31:24], 8);
            $display("slice %0d summer %0d verniers zero %0d plus %0d minus %0d, change with the weights on %0d", i, k,
                     zero_vernier, plus_vernier, minus_vernier, change);
            trim_zero_mv = offset_mv[i][k] + trim_of(summer[k][13:9]);
            trim_square += trim_zero_mv * trim_zero_mv;

            allowed = 2.0 * step_mv(zero_vernier, gain) + 3.0 * noise_mv;
            left = trim_zero_mv + code_mv(zero_vernier, gain);
            vernier_square += left * left;
            check(magnitude(left) <= allowed,
                  $sformatf("slice %0d summer %0d: %.2f mV left at threshold zero by vernier %0d", i, k, left, zero_vernier));
            left = trim_zero_mv + code_mv(zero_vernier + change, gain);
            weights_square += left * left;
            check(magnitude(left) <= allowed,
                  $sformatf("slice %0d summer %0d: %.2f mV left at threshold zero with the weights on", i, k, left));
            change_mv = code_mv(zero_vernier + change, gain) - code_mv(zero_vernier, gain);
            if (magnitude(change_mv) > largest_change)
              largest_change = magnitude(change_mv);
            check(magnitude(change_mv) <= allowed,
                  $sformatf("slice %0d summer %0d: the weights on moved the vernier by %0d codes, %.2f mV", i, k, change,
                            change_mv));

            allowed = 2.0 * step_mv(outer_code + plus_vernier, gain) + 3.0 * noise_mv;
            left = offset_mv[i][k] + code_mv(outer_code + plus_vernier, gain)
                   + trim_of(outer[k / 3][10 * (k % 3) +: 5]) - difference_mv;
            check(magnitude(left) <= allowed,
                  $sformatf("slice %0d summer %0d: %.2f mV left at threshold +%0d by vernier %0d", i, k, left, outer_code,
                            plus_vernier));
            allowed = 2.0 * step_mv(-outer_code + minus_vernier, gain) + 3.0 * noise_mv;
            left = offset_mv[i][k] + code_mv(-outer_code + minus_vernier, gain)
                   + trim_of(outer[k / 3][10 * (k % 3) + 5 +: 5]) + difference_mv;
            check(magnitude(left) <= allowed,
                  $sformatf("slice %0d summer %0d: %.2f mV left at threshold -%0d by vernier %0d", i, k, left, outer_code,
                            minus_vernier));
          end
        end
        $display("zero_code_residual_rms_mv = %.3f after the trims, %.3f after the verniers, %.3f with the weights on",
                 $sqrt(trim_square / 64.0), $sqrt(vernier_square / 64.0), $sqrt(weights_square / 64.0));
        $display("largest_weights_on_change_mv = %.3f", largest_change);
        check(held_votes > 0 && held_wrong == 0,
              $sformatf("held phase off its level or weights wrong at %0d of %0d weights-on votes", held_wrong, held_votes));
      end

      // read data: every slice delivers the sent words with one latency
      repeat (16) @(negedge clk);
      for (int i = 0; i < 8; i++)
        for (int k = 0; k < 8; k++) begin
          smallest_mv[i][k] = 1.0e9;
          above_mv[i][k] = 1.0e9;
          below_mv[i][k] = 1.0e9;
          eye_count[i][k] = 0;
        end
      watching = 1'b1;
      eye_watching = 1'b1;
      write_clear = 1'b0;
      wrong_words = 0;
      for (int i = 0; i < 8; i++)
        latency[i] = -1;
      for (int w = 0; w < CHECK_WORDS; w++) begin
        @(negedge clk);
        if (w == EYE_WORDS - 1)
          eye_watching = 1'b0;
        for (int i = 0; i < 8; i++) begin
          longint newest;
          newest = ends.symbol / 16 - 1;
          if (latency[i] < 0) begin
            for (int l = 0; l < 64 && latency[i] < 0; l++)
              if (rx_data[i] == ends.sent[i][(newest - l) % 1024])
                latency[i] = l;
          end else if (!rx_valid || rx_data[i] != ends.sent[i][(newest - latency[i]) % 1024]) begin
            wrong_words++;
          end
        end
      end
      watching = 1'b0;
      for (int i = 0; i < 8; i++)
        check(latency[i] >= 0 && latency[i] == latency[0],
              $sformatf("slice %0d delivers the sent words %0d words late (slice 0: %0d)", i, latency[i], latency[0]));
      check(wrong_words == 0, $sformatf("%0d of %0d read words differ from the sent words", wrong_words, 8 * CHECK_WORDS));
      $display("read: %0d words of 16 symbols in each slice, %0d wrong, latency %0d words", CHECK_WORDS,
               wrong_words, latency[0]);

      // write path
      for (int i = 0; i < 8; i++)
        check(write_locked[i] && write_errors[i] == 0 && write_symbols[i] > 16 * (CHECK_WORDS - 16),
              $sformatf("slice %0d writes %0d symbols with %0d errors (locked %b)", i, write_symbols[i],
                        write_errors[i], write_locked[i]));

      // margins, an estimate of the model with its noise and jitter
      begin
        real least;
        least = 1.0e9;
        for (int i = 0; i < 8; i++)
          for (int k = 0; k < 8; k++)
            if (k % 4 != 3 && smallest_mv[i][k] < least)
              least = smallest_mv[i][k];
        $display("smallest data slicer margin = %.2f mV at the pad (model estimate, noise %.2f mV rms and jitter %.2f ps rms assumed, %0d symbols a slice)",
                 least, noise_mv, jitter_ps, 16 * CHECK_WORDS);
        for (int k = 0; k < 8; k++)
          if (k % 4 != 3)
            $display("code slice %0d margin %s %.2f mV at the pad, eye %.2f mV at the pad over %0d symbols of its phase",
                     code_slice, (k < 4) ? $sformatf("e%0d", k) : $sformatf("o%0d", k - 4),
                     smallest_mv[code_slice][k], above_mv[code_slice][k] + below_mv[code_slice][k], eye_count[code_slice][k]);
      end
    end

    if (sample_file != 0)
      $fclose(sample_file);
    $display("case %s: checks = %0d failures = %0d", case_name, checks, failures);
    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
