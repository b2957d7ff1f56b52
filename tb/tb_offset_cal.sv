// Unit bench of offset_cal: eight slicers with known offsets, two beyond the trim range, decided
// behind a pipeline of LATENCY clocks; each trim must leave less than one step of offset, and only
// the slicers beyond range may be flagged (a slicer exactly on a code is left one step). A third
// calibration moves its threshold codes by half a trim step during the search, each slicer from a
// code of its own in each run (slicers 3 and 7 at the error summers' code, the others at the data
// summers'), and must leave every slicer within half a step, its slicers beyond 14.5 steps flagged.
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal;

  localparam int LATENCY = 3;
  localparam int CODES_PER_STEP = 8;     // threshold codes a trim step, for the centred calibration
  localparam int NUDGE = CODES_PER_STEP / 2;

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

  logic start = 1'b0;
  logic [7:0] decision, decision_inverted;
  logic [7:0] trim_sign, sign_inverted, slicer_failed, failed_inverted;
  logic [7:0][3:0] trim_magnitude, magnitude_inverted;
  logic busy, done, failed, busy_inverted, done_inverted, failed_any_inverted;
  logic [7:0][8:0] pass_code = '0;
  logic [7:0] decision_centred, sign_centred, failed_centred;
  logic [7:0][3:0] magnitude_centred;
  logic [7:0][8:0] threshold, threshold_plain;
  logic busy_centred, done_centred, failed_any_centred;

  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b0), .SETTLE(LATENCY + 1)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .code(pass_code), .decision(decision), .threshold(threshold_plain),
    .trim_sign(trim_sign), .trim_magnitude(trim_magnitude), .busy(busy), .done(done), .failed(failed),
    .slicer_failed(slicer_failed));

  // the other polarity, with slicers whose trim sign acts the other way
  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b1), .SETTLE(LATENCY + 1)) inverted (
    .clk(clk), .rst_n(rst_n), .start(start), .code('0), .decision(decision_inverted), .threshold(),
    .trim_sign(sign_inverted), .trim_magnitude(magnitude_inverted), .busy(busy_inverted), .done(done_inverted),
    .failed(failed_any_inverted), .slicer_failed(failed_inverted));

  // with the half-step move of the threshold codes, at the pass code of each run
  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b0), .SETTLE(LATENCY + 1), .NUDGE(NUDGE)) centred (
    .clk(clk), .rst_n(rst_n), .start(start), .code(pass_code), .decision(decision_centred), .threshold(threshold),
    .trim_sign(sign_centred), .trim_magnitude(magnitude_centred), .busy(busy_centred), .done(done_centred),
    .failed(failed_any_centred), .slicer_failed(failed_centred));

  function automatic int code_value(input logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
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

  // Within half a step of its threshold a decision is random, with a fixed seed.
  function automatic logic decide(input real input_value);
    real uncertain;
    uncertain = (real'($urandom(seed) % 1000) / 1000.0 - 0.5) * noise;
    seed = seed + 1;
    return (input_value + uncertain) > 0.0;
  endfunction

  // a threshold code above the pass's code raises the threshold, as a trim of sign 0 does
  logic [LATENCY-1:0][7:0] pipeline, pipeline_inverted, pipeline_centred;
  always @(posedge clk) begin
    logic [7:0] now, now_inverted, now_centred;
    for (int i = 0; i < 8; i++) begin
      now[i] = decide(offset[i] - moved(trim_sign[i], trim_magnitude[i], 1'b0));
      now_inverted[i] = decide(offset[i] - moved(sign_inverted[i], magnitude_inverted[i], 1'b1));
      now_centred[i] = decide(offset[i] - moved(sign_centred[i], magnitude_centred[i], 1'b0)
                              - real'(code_value(threshold[i]) - code_value(pass_code[i])) / real'(CODES_PER_STEP));
    end
    pipeline <= {pipeline[LATENCY-2:0], now};
    pipeline_inverted <= {pipeline_inverted[LATENCY-2:0], now_inverted};
    pipeline_centred <= {pipeline_centred[LATENCY-2:0], now_centred};
  end
  assign decision = pipeline[LATENCY-1];
  assign decision_inverted = pipeline_inverted[LATENCY-1];
  assign decision_centred = pipeline_centred[LATENCY-1];

  // Each slicer's code is its own code of the pass through the sign vote and after done, and during the
  // magnitude steps moved against its trim: lowered for one that read high (trim sign 0 here).
  int moved_codes [8];
  int sign_clocks, search_clocks, wrong_codes, plain_codes;
  // read at the rising edge, half a clock after the bench changes the pass's code
  always @(posedge clk) begin
    for (int i = 0; i < 8; i++) begin
      int expected;
      expected = code_value(pass_code[i]);
      if (busy_centred && centred.step != 3'd4)
        expected = expected + ((sign_centred[i] == 1'b0) ? -NUDGE : NUDGE);
      if (expected > 255)
        expected = 255;
      if (expected < -255)
        expected = -255;
      if (code_value(threshold[i]) != expected || (threshold[i] == 9'h100))
        wrong_codes++;
      if (threshold_plain[i] != pass_code[i])
        plain_codes++;
      if (busy_centred && centred.step != 3'd4)
        moved_codes[i] = code_value(threshold[i]) - code_value(pass_code[i]);
    end
    if (busy_centred && centred.step == 3'd4)
      sign_clocks++;
    if (busy_centred && centred.step != 3'd4)
      search_clocks++;
  end

  task automatic calibrate(input string name, input real tolerance, input bit centring = 1'b1);
    int clocks;
    wrong_codes = 0;
    plain_codes = 0;
    sign_clocks = 0;
    search_clocks = 0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy && !done, {name, ": busy after start"});
    clocks = 0;
    while (!(done && done_inverted && done_centred) && clocks < 200) begin
      @(negedge clk);
      clocks++;
    end
    check(done && done_inverted && done_centred && !busy, {name, ": done"});
    check(wrong_codes == 0 && plain_codes == 0 && sign_clocks > 0 && search_clocks > 0,
          $sformatf("%s: %0d wrong moved codes, %0d wrong plain codes", name, wrong_codes, plain_codes));
    check(clocks <= 5 * (LATENCY + 1 + 3) + 2, $sformatf("%s: %0d clocks", name, clocks));
    for (int i = 0; i < 8; i++) begin
      real left, left_inverted;
      bit beyond;
      beyond = (offset[i] > 15.0) || (offset[i] < -15.0);
      left = offset[i] - moved(trim_sign[i], trim_magnitude[i], 1'b0);
      left_inverted = offset[i] - moved(sign_inverted[i], magnitude_inverted[i], 1'b1);
      if (beyond) begin
        check(slicer_failed[i] && failed_inverted[i], $sformatf("%s: slicer %0d at %.1f steps flagged", name, i, offset[i]));
      end else begin
        check(!slicer_failed[i] && !failed_inverted[i], $sformatf("%s: slicer %0d at %.1f steps not flagged", name, i, offset[i]));
        check(left <= tolerance && left >= -tolerance,
              $sformatf("%s: slicer %0d at %.2f steps left %.2f (sign %b, magnitude %0d)", name, i, offset[i], left,
                        trim_sign[i], trim_magnitude[i]));
        check(left_inverted <= tolerance && left_inverted >= -tolerance,
              $sformatf("%s: inverted slicer %0d left %.2f", name, i, left_inverted));
      end
    end
    // centred: half a step each side without noise, the noise's half width more with it
    for (int i = 0; i < 8 && centring; i++) begin
      real left;
      left = offset[i] - moved(sign_centred[i], magnitude_centred[i], 1'b0);
      if (offset[i] > 14.5 || offset[i] < -14.5) begin
        check(failed_centred[i], $sformatf("%s: centred slicer %0d at %.1f steps flagged", name, i, offset[i]));
      end else begin
        check(!failed_centred[i], $sformatf("%s: centred slicer %0d at %.1f steps not flagged", name, i, offset[i]));
        check(left <= 0.5 + noise / 2 && left >= -0.5 - noise / 2,
              $sformatf("%s: centred slicer %0d at %.2f steps left %.2f", name, i, offset[i], left));
        check(moved_codes[i] == ((offset[i] > 0) ? -NUDGE : NUDGE) || noise > 0,
              $sformatf("%s: centred slicer %0d moved its code by %0d", name, i, moved_codes[i]));
      end
    end
  endtask

  real first [8] = '{3.4, -7.2, 0.3, 14.6, -0.6, 11.0, -15.6, 22.0};
  real second [8] = '{-3.4, 7.2, -0.3, -14.6, 0.6, -11.0, 9.5, -1.5};

  initial begin
    for (int i = 0; i < 8; i++)
      offset[i] = first[i];
    noise = 0.0;
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    check(!busy && !done && !failed, "idle after reset");

    pass_code = pass_codes(9'd0, 9'd0);
    calibrate("two beyond range", 1.0);
    check(failed && failed_any_inverted && failed_any_centred, "failed with slicers beyond range");

    for (int i = 0; i < 8; i++)
      offset[i] = second[i];
    noise = 0.8;
    pass_code = pass_codes({1'b1, 8'd64}, {1'b1, 8'd128});
    calibrate("all in range, noisy, at -64 and -128", 1.4);
    check(!failed && !failed_any_inverted, "not failed with every slicer in range");
    check(failed_any_centred, "centred failed with a slicer at -14.6 steps, beyond the range less half a step");

    // without noise at +64 and +128, then at codes of either sign near the top, where a raised code
    // stays at 255 and a lowered one at -255
    noise = 0.0;
    pass_code = pass_codes({1'b0, 8'd64}, {1'b0, 8'd128});
    calibrate("all in range at +64 and +128", 1.0);
    pass_code = pass_codes({1'b0, 8'd253}, {1'b1, 8'd253});
    calibrate("all in range at +253 and -253", 1.0, 1'b0);

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
