// Unit bench of offset_cal: eight slicers with known offsets, two beyond the trim range, decided
// behind a pipeline of LATENCY clocks; each trim must leave less than one step of offset, and only
// the slicers beyond range may be flagged (a slicer exactly on a code is left one step)
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal;

  localparam int LATENCY = 3;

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

  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b0), .SETTLE(LATENCY + 1)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .decision(decision), .trim_sign(trim_sign),
    .trim_magnitude(trim_magnitude), .busy(busy), .done(done), .failed(failed), .slicer_failed(slicer_failed));

  // the other polarity, with slicers whose trim sign acts the other way
  offset_cal #(.SLICERS(8), .VOTES(3), .HIGH_SIGN(1'b1), .SETTLE(LATENCY + 1)) inverted (
    .clk(clk), .rst_n(rst_n), .start(start), .decision(decision_inverted), .trim_sign(sign_inverted),
    .trim_magnitude(magnitude_inverted), .busy(busy_inverted), .done(done_inverted), .failed(failed_any_inverted),
    .slicer_failed(failed_inverted));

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

  logic [LATENCY-1:0][7:0] pipeline, pipeline_inverted;
  always @(posedge clk) begin
    logic [7:0] now, now_inverted;
    for (int i = 0; i < 8; i++) begin
      now[i] = decide(offset[i] - moved(trim_sign[i], trim_magnitude[i], 1'b0));
      now_inverted[i] = decide(offset[i] - moved(sign_inverted[i], magnitude_inverted[i], 1'b1));
    end
    pipeline <= {pipeline[LATENCY-2:0], now};
    pipeline_inverted <= {pipeline_inverted[LATENCY-2:0], now_inverted};
  end
  assign decision = pipeline[LATENCY-1];
  assign decision_inverted = pipeline_inverted[LATENCY-1];

  task automatic calibrate(input string name, input real tolerance);
    int clocks;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy && !done, {name, ": busy after start"});
    clocks = 0;
    while (!(done && done_inverted) && clocks < 200) begin
      @(negedge clk);
      clocks++;
    end
    check(done && done_inverted && !busy, {name, ": done"});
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

    calibrate("two beyond range", 1.0);
    check(failed && failed_any_inverted, "failed with slicers beyond range");

    for (int i = 0; i < 8; i++)
      offset[i] = second[i];
    noise = 0.8;
    calibrate("all in range, noisy", 1.4);
    check(!failed && !failed_any_inverted, "not failed with every slicer in range");

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
