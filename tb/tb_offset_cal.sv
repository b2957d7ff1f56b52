// Unit bench of offset_cal: eight slicers with known offsets, two beyond the trim range, decided
// behind a pipeline of LATENCY clocks, where a threshold code moves the threshold by an eighth of a
// trim step. Each trim must leave less than one step, and the vernier less than one code besides the
// noise; only the slicers beyond the trim range may be flagged. A third calibration moves its
// threshold codes by half a trim step during the trim search and must leave every trim within half
// a step, its slicers beyond 14.5 steps and the noise flagged. Each run puts each slicer on a code of its own
// (slicers 3 and 7 at the error summers' code, the others at the data summers'). A vernier alone,
// after the offsets drift, must hold the trims and flag the slicer that drifted past its range.
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal;

  localparam int LATENCY = 3;
  localparam int CODES_PER_STEP = 8;     // threshold codes a trim step
  localparam int NUDGE = CODES_PER_STEP / 2;
  localparam int VERNIER_FULL = 63;
  localparam int STEP_CLOCKS = LATENCY + 1 + 3;

  logic clk = 1'b0, rst_n = 1'b1;
  always #1000 clk = ~clk;

  int checks = 0, failures = 0;
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // offsets in trim steps; positive reads high with zero trim
  real offset [8];
  real noise;
  int seed = 7;

  logic start = 1'b0, fine_only = 1'b0;
  logic [7:0] decision, decision_inverted;
  logic [7:0] trim_sign, sign_inverted, slicer_failed, failed_inverted;
  logic [7:0][3:0] trim_magnitude, magnitude_inverted;
  logic busy, done, failed, busy_inverted, done_inverted, failed_any_inverted;
  logic [7:0][8:0] pass_code = '0;
  logic [7:0] decision_centred, sign_centred, failed_centred;
  logic [7:0][3:0] magnitude_centred;
  logic [7:0][8:0] threshold, threshold_plain, threshold_inverted;
  logic [7:0][6:0] vernier, vernier_inverted, vernier_centred;
  logic busy_centred, done_centred, failed_any_centred;

  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b0), .SETTLE(LATENCY + 1)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .fine_only(fine_only), .code(pass_code), .decision(decision),
    .threshold(threshold_plain), .trim_sign(trim_sign), .trim_magnitude(trim_magnitude), .vernier(vernier),
    .busy(busy), .done(done), .failed(failed), .slicer_failed(slicer_failed));

  // the other polarity, with slicers whose trim sign acts the other way
  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b1), .SETTLE(LATENCY + 1)) inverted (
    .clk(clk), .rst_n(rst_n), .start(start), .fine_only(fine_only), .code('0), .decision(decision_inverted),
    .threshold(threshold_inverted), .trim_sign(sign_inverted), .trim_magnitude(magnitude_inverted),
    .vernier(vernier_inverted), .busy(busy_inverted), .done(done_inverted), .failed(failed_any_inverted),
    .slicer_failed(failed_inverted));

  // with the half-step move of the threshold codes, at the pass code of each run
  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b0), .SETTLE(LATENCY + 1), .NUDGE(NUDGE)) centred (
    .clk(clk), .rst_n(rst_n), .start(start), .fine_only(fine_only), .code(pass_code), .decision(decision_centred),
    .threshold(threshold), .trim_sign(sign_centred), .trim_magnitude(magnitude_centred), .vernier(vernier_centred),
    .busy(busy_centred), .done(done_centred), .failed(failed_any_centred), .slicer_failed(failed_centred));

  function automatic int code_value(input logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic int vernier_value(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  function automatic int clamped(input int value);
    return (value > 255) ? 255 : (value < -255) ? -255 : value;
  endfunction

  // each slicer's code of a pass: slicers 3 and 7 (the error summers) at one, the others at another
  function automatic logic [7:0][8:0] pass_codes(input logic [8:0] data, input logic [8:0] error);
    for (int i = 0; i < 8; i++)
      pass_codes[i] = (i % 4 == 3) ? error : data;
  endfunction

  // threshold moved up by the trim: sign 0 raises it (sign 1 for the inverted slicers)
  function automatic real moved(input logic sign, input logic [3:0] magnitude, input logic raise_sign);
    return (sign == raise_sign) ? real'(magnitude) : -real'(magnitude);
  endfunction

  // threshold moved up by a code above the pass's code, in trim steps
  function automatic real code_moved(input logic [8:0] applied, input logic [8:0] pass);
    return real'(code_value(applied) - code_value(pass)) / real'(CODES_PER_STEP);
  endfunction

  // Within half a step of its threshold a decision is random, with a fixed seed.
  function automatic logic decide(input real input_value);
    real uncertain;
    uncertain = (real'($urandom(seed) % 1000) / 1000.0 - 0.5) * noise;
    seed = seed + 1;
    return (input_value + uncertain) > 0.0;
  endfunction

  logic [LATENCY-1:0][7:0] pipeline, pipeline_inverted, pipeline_centred;
  always @(posedge clk) begin
    logic [7:0] now, now_inverted, now_centred;
    for (int i = 0; i < 8; i++) begin
      now[i] = decide(offset[i] - moved(trim_sign[i], trim_magnitude[i], 1'b0)
                      - code_moved(threshold_plain[i], pass_code[i]));
      now_inverted[i] = decide(offset[i] - moved(sign_inverted[i], magnitude_inverted[i], 1'b1)
                               - code_moved(threshold_inverted[i], 9'd0));
      now_centred[i] = decide(offset[i] - moved(sign_centred[i], magnitude_centred[i], 1'b0)
                              - code_moved(threshold[i], pass_code[i]));
    end
    pipeline <= {pipeline[LATENCY-2:0], now};
    pipeline_inverted <= {pipeline_inverted[LATENCY-2:0], now_inverted};
    pipeline_centred <= {pipeline_centred[LATENCY-2:0], now_centred};
  end
  assign decision = pipeline[LATENCY-1];
  assign decision_inverted = pipeline_inverted[LATENCY-1];
  assign decision_centred = pipeline_centred[LATENCY-1];

  // Each slicer's code is its own code of the pass plus its vernier, and during the trim's magnitude
  // steps also moved against its trim: lowered for one that read high (trim sign 0 here).
  int moved_codes [8];
  int trim_clocks, vernier_clocks, wrong_codes, plain_codes;
  logic trim_magnitude_step;
  assign trim_magnitude_step = busy_centred && !centred.fine && centred.step != 3'd4;
  // read at the rising edge, half a clock after the bench changes the pass's code
  always @(posedge clk) begin
    for (int i = 0; i < 8; i++) begin
      int expected;
      expected = code_value(pass_code[i]) + vernier_value(vernier_centred[i]);
      if (trim_magnitude_step)
        expected = expected + ((sign_centred[i] == 1'b0) ? -NUDGE : NUDGE);
      if (code_value(threshold[i]) != clamped(expected) || (threshold[i] == 9'h100))
        wrong_codes++;
      if (code_value(threshold_plain[i]) != clamped(code_value(pass_code[i]) + vernier_value(vernier[i]))
          || code_value(threshold_inverted[i]) != vernier_value(vernier_inverted[i]))
        plain_codes++;
      if (trim_magnitude_step)
        moved_codes[i] = code_value(threshold[i]) - code_value(pass_code[i]);
    end
    if (busy_centred && !centred.fine)
      trim_clocks++;
    if (busy_centred && centred.fine)
      vernier_clocks++;
  end

  // residual in trim steps after the trim alone and after the vernier too
  function automatic real trim_left(input int i, input logic sign, input logic [3:0] magnitude, input logic raise_sign);
    return offset[i] - moved(sign, magnitude, raise_sign);
  endfunction

  task automatic run(input bit only_vernier);
    int clocks, limit;
    wrong_codes = 0;
    plain_codes = 0;
    trim_clocks = 0;
    vernier_clocks = 0;
    @(negedge clk);
    start = 1'b1;
    fine_only = only_vernier;
    @(negedge clk);
    start = 1'b0;
    fine_only = 1'b0;
    check(busy && !done, "busy after start");
    clocks = 0;
    limit = (only_vernier ? 7 : 12) * STEP_CLOCKS + 2;
    while (!(done && done_inverted && done_centred) && clocks < 400) begin
      @(negedge clk);
      clocks++;
    end
    check(done && done_inverted && done_centred && !busy, "done");
    check(clocks <= limit, $sformatf("%0d clocks, at most %0d", clocks, limit));
    check(wrong_codes == 0 && plain_codes == 0 && vernier_clocks > 0 && (trim_clocks > 0) == !only_vernier,
          $sformatf("%0d wrong moved codes, %0d wrong plain codes, %0d trim and %0d vernier clocks", wrong_codes,
                    plain_codes, trim_clocks, vernier_clocks));
  endtask

  // the vernier leaves less than a code on each in-range slicer, within the noise
  task automatic check_verniers(input string name);
    for (int i = 0; i < 8; i++) begin
      real left, left_inverted, left_centred, tolerance;
      tolerance = 1.0 / real'(CODES_PER_STEP) + noise / 2.0 + 1.0e-9;
      left = trim_left(i, trim_sign[i], trim_magnitude[i], 1'b0)
             - real'(vernier_value(vernier[i])) / real'(CODES_PER_STEP);
      left_inverted = trim_left(i, sign_inverted[i], magnitude_inverted[i], 1'b1)
                      - real'(vernier_value(vernier_inverted[i])) / real'(CODES_PER_STEP);
      left_centred = trim_left(i, sign_centred[i], magnitude_centred[i], 1'b0)
                     - real'(vernier_value(vernier_centred[i])) / real'(CODES_PER_STEP);
      if (trim_left(i, trim_sign[i], trim_magnitude[i], 1'b0) < 7.5
          && trim_left(i, trim_sign[i], trim_magnitude[i], 1'b0) > -7.5)
        check(left <= tolerance && left >= -tolerance,
              $sformatf("%s: slicer %0d left %.3f steps after vernier %0d", name, i, left, vernier_value(vernier[i])));
      if (trim_left(i, sign_inverted[i], magnitude_inverted[i], 1'b1) < 7.5
          && trim_left(i, sign_inverted[i], magnitude_inverted[i], 1'b1) > -7.5)
        check(left_inverted <= tolerance && left_inverted >= -tolerance,
              $sformatf("%s: inverted slicer %0d left %.3f steps after vernier", name, i, left_inverted));
      if (trim_left(i, sign_centred[i], magnitude_centred[i], 1'b0) < 7.5
          && trim_left(i, sign_centred[i], magnitude_centred[i], 1'b0) > -7.5)
        check(left_centred <= tolerance && left_centred >= -tolerance,
              $sformatf("%s: centred slicer %0d left %.3f steps after vernier", name, i, left_centred));
    end
  endtask

  task automatic calibrate(input string name, input real tolerance, input bit slicers_checked = 1'b1);
    run(1'b0);
    for (int i = 0; i < 8 && slicers_checked; i++) begin
      real left, left_inverted;
      bit beyond;
      beyond = (offset[i] > 15.0) || (offset[i] < -15.0);
      left = trim_left(i, trim_sign[i], trim_magnitude[i], 1'b0);
      left_inverted = trim_left(i, sign_inverted[i], magnitude_inverted[i], 1'b1);
      if (beyond) begin
        check(slicer_failed[i] && failed_inverted[i], $sformatf("%s: slicer %0d at %.1f steps flagged", name, i, offset[i]));
      end else begin
        check(!slicer_failed[i] && !failed_inverted[i], $sformatf("%s: slicer %0d at %.1f steps not flagged", name, i, offset[i]));
        check(left <= tolerance && left >= -tolerance,
              $sformatf("%s: slicer %0d at %.2f steps left %.2f by its trim (sign %b, magnitude %0d)", name, i, offset[i],
                        left, trim_sign[i], trim_magnitude[i]));
        check(left_inverted <= tolerance && left_inverted >= -tolerance,
              $sformatf("%s: inverted slicer %0d left %.2f by its trim", name, i, left_inverted));
      end
    end
    // centred: half a step each side without noise, the noise's half width more with it
    for (int i = 0; i < 8 && slicers_checked; i++) begin
      real left;
      left = trim_left(i, sign_centred[i], magnitude_centred[i], 1'b0);
      // within the noise's half width of the range less half a step, either outcome is right
      if (offset[i] > 14.5 + noise / 2 || offset[i] < -14.5 - noise / 2) begin
        check(failed_centred[i], $sformatf("%s: centred slicer %0d at %.1f steps flagged", name, i, offset[i]));
      end else if (offset[i] > 14.5 - noise / 2 || offset[i] < -14.5 + noise / 2) begin
        check(magnitude_centred[i] >= 4'd14, $sformatf("%s: centred slicer %0d at %.1f steps trimmed by %0d", name,
                                                        i, offset[i], magnitude_centred[i]));
      end else begin
        check(!failed_centred[i], $sformatf("%s: centred slicer %0d at %.1f steps not flagged", name, i, offset[i]));
        check(left <= 0.5 + noise / 2 && left >= -0.5 - noise / 2,
              $sformatf("%s: centred slicer %0d at %.2f steps left %.2f by its trim", name, i, offset[i], left));
        check(moved_codes[i] == ((offset[i] > 0) ? -NUDGE : NUDGE) || noise > 0,
              $sformatf("%s: centred slicer %0d moved its code by %0d", name, i, moved_codes[i]));
      end
    end
    if (slicers_checked)
      check_verniers(name);
  endtask

  real first [8] = '{3.4, -7.2, 0.3, 14.6, -0.6, 11.0, -15.6, 22.0};
  real second [8] = '{-3.4, 7.2, -0.3, -14.6, 0.6, -11.0, 9.5, -1.5};
  // drift before the vernier alone: slicer 5 moves past the vernier's range of 63 codes
  real drift [8] = '{2.0, -3.3, 0.4, -1.1, 0.0, 9.0, -2.6, 1.2};

  initial begin
    logic [7:0] held_sign, held_sign_inverted, held_sign_centred;
    logic [7:0][3:0] held_magnitude, held_magnitude_inverted, held_magnitude_centred;

    for (int i = 0; i < 8; i++)
      offset[i] = first[i];
    noise = 0.0;
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    check(!busy && !done && !failed && vernier == '0, "idle after reset");

    pass_code = pass_codes(9'd0, 9'd0);
    calibrate("two beyond range", 1.0);
    check(failed && failed_any_inverted && failed_any_centred, "failed with slicers beyond range");

    for (int i = 0; i < 8; i++)
      offset[i] = second[i];
    noise = 0.8;
    pass_code = pass_codes({1'b1, 8'd64}, {1'b1, 8'd128});
    calibrate("all in range, noisy, at -64 and -128", 1.4);
    check(!failed && !failed_any_inverted, "not failed with every slicer in range");

    // without noise at +64 and +128
    noise = 0.0;
    pass_code = pass_codes({1'b0, 8'd64}, {1'b0, 8'd128});
    calibrate("all in range at +64 and +128", 1.0);

    // the vernier alone after a drift: trims held, the slicer drifted past its range flagged
    held_sign = trim_sign;
    held_magnitude = trim_magnitude;
    held_sign_inverted = sign_inverted;
    held_magnitude_inverted = magnitude_inverted;
    held_sign_centred = sign_centred;
    held_magnitude_centred = magnitude_centred;
    for (int i = 0; i < 8; i++)
      offset[i] = second[i] + drift[i];
    run(1'b1);
    check(trim_sign == held_sign && trim_magnitude == held_magnitude && sign_inverted == held_sign_inverted
          && magnitude_inverted == held_magnitude_inverted && sign_centred == held_sign_centred
          && magnitude_centred == held_magnitude_centred, "vernier alone: trims held");
    check(slicer_failed == 8'b0010_0000 && failed_inverted == 8'b0010_0000 && failed_centred == 8'b0010_0000,
          $sformatf("vernier alone: flags %b %b %b, expected slicer 5 alone", slicer_failed, failed_inverted,
                    failed_centred));
    check(failed && failed_any_inverted && failed_any_centred, "vernier alone: failed with slicer 5 past its range");
    check(vernier_value(vernier[5]) == VERNIER_FULL && vernier_value(vernier_centred[5]) == VERNIER_FULL,
          "vernier alone: slicer 5 at the end of its range");
    check_verniers("vernier alone");

    // at codes of either sign near the top, where a raised code stays at 255 and a lowered one at -255
    pass_code = pass_codes({1'b0, 8'd253}, {1'b1, 8'd253});
    calibrate("at +253 and -253", 1.0, 1'b0);

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
