// Unit bench of lms, closed around a behavioural read path: each symbol lands at its level's own
// sample (in reference codes) plus h1 times the previous level's offset from the centre, and is
// decided by the references and DFE weights that the LMS gives. Levels start above and below the
// LMS's starting codes, and the weights from zero and from above. The threshold DACs move each
// threshold by a fixed share of a reference code a code.
`timescale 1ps/1ps
`default_nettype none

module tb_lms;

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

  // read path in reference codes
  real sampled [4];
  real first_tap;
  localparam real WEIGHT_STEP = 0.5;     // reference codes of threshold shift a weight code
  localparam real VERNIER_STEP = 0.19;   // reference codes a threshold DAC code
  int seed = 11;

  logic start = 1'b0, fresh = 1'b0, adapt_weights = 1'b0;
  logic [1:0] first_gear = 2'd0;
  logic valid = 1'b0;
  logic [15:0][1:0] level = '0;
  logic [15:0] bubble = '0, error = '0;
  logic busy, done;
  logic [7:0] vref, vref_low, vref_high, vref_error;
  logic [7:0][4:0] weight;
  logic [7:0][8:0] threshold;

  lms dut (
    .clk(clk), .rst_n(rst_n), .start(start), .fresh(fresh), .adapt_weights(adapt_weights),
    .first_gear(first_gear), .valid(valid), .first_phase(1'b0), .level(level), .bubble(bubble), .error(error),
    .busy(busy), .done(done), .vref(vref), .vref_low(vref_low), .vref_high(vref_high), .vref_error(vref_error),
    .weight(weight), .threshold(threshold));

  // threshold DAC in reference codes, a set sign moving the threshold down
  function automatic real vernier(input logic [8:0] code);
    return (code[8] ? -VERNIER_STEP : VERNIER_STEP) * real'(code[7:0]);
  endfunction

  // DFE term: the weight times the previous level's offset from the centre, in thirds
  function automatic real feedback(input int code, input int previous);
    return WEIGHT_STEP * real'(code) * real'(2 * previous - 3) / 3.0;
  endfunction

  int previous_sent = 0, previous_decided = 0;

  // one word of 16 symbols through the read path, decided with the LMS's present codes
  task automatic send_word();
    for (int k = 0; k < 16; k++) begin
      int sent, decided, phase_base;
      real value, noise;
      logic [7:0] references [3];
      sent = $urandom(seed) % 4;
      seed = seed + 3;
      noise = (real'($urandom(seed) % 1000) / 1000.0 - 0.5) * 2.0;
      seed = seed + 5;
      value = sampled[sent] + first_tap * real'(2 * previous_sent - 3) / 3.0 + noise;
      phase_base = (k % 2) ? 4 : 0;
      references[0] = vref_low;
      references[1] = vref;
      references[2] = vref_high;
      decided = 0;
      for (int t = 0; t < 3; t++)
        if (value > real'(references[t]) + vernier(threshold[phase_base + t])
                    + feedback(weight[phase_base + t], previous_decided))
          decided++;
      level[k] = 2'(decided);
      error[k] = value > real'(vref_error) + vernier(threshold[phase_base + 3])
                         + feedback(weight[phase_base + 3], previous_decided);
      previous_sent = sent;
      previous_decided = decided;
    end
    valid = 1'b1;
    @(negedge clk);
    valid = 1'b0;
    @(negedge clk);
  endtask

  task automatic run(input logic levels_fresh, input logic weights, input logic [1:0] gear);
    int words;
    fresh = levels_fresh;
    adapt_weights = weights;
    first_gear = gear;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words = 0;
    while (!done && words < 2000) begin
      send_word();
      words++;
    end
    check(done && !busy, $sformatf("run ends (%0d words)", words));
  endtask

  // each data threshold, reference and threshold DAC together, midway between its levels
  task automatic expect_codes(input string name);
    real centre, low, high, tap, low_reached, centre_reached, high_reached;
    low = (sampled[0] + sampled[1]) / 2.0;
    centre = (sampled[1] + sampled[2]) / 2.0;
    high = (sampled[2] + sampled[3]) / 2.0;
    tap = first_tap / WEIGHT_STEP;
    low_reached = real'(vref_low) + vernier(threshold[0]);
    centre_reached = real'(vref) + vernier(threshold[1]);
    high_reached = real'(vref_high) + vernier(threshold[2]);
    check((low_reached - low) ** 2 <= 2.25, $sformatf("%s: low threshold %.1f, expected %.1f", name, low_reached, low));
    check((centre_reached - centre) ** 2 <= 2.25,
          $sformatf("%s: centre threshold %.1f, expected %.1f", name, centre_reached, centre));
    check((high_reached - high) ** 2 <= 2.25, $sformatf("%s: high threshold %.1f, expected %.1f", name, high_reached, high));
    check(threshold[0] == threshold[4] && threshold[0][8] && threshold[2] == {1'b0, threshold[0][7:0]},
          "outer data thresholds at half the outer code, down for the low one and up for the high one");
    for (int summer = 0; summer < 8; summer++)
      if (summer % 4 != 3)
        check((real'(weight[summer]) - tap) ** 2 <= 4.0,
              $sformatf("%s: weight %0d is %0d, expected %.1f", name, summer, weight[summer], tap));
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // levels above the starting codes (8, 88, 168, 248 but the top), weights up from zero
    sampled = '{30.0, 110.0, 187.0, 246.0};
    first_tap = 9.0;
    run(1'b1, 1'b0, 2'd0);
    run(1'b0, 1'b1, 2'd0);
    expect_codes("levels from below");

    // a smaller tap: weights down from above, a short run from the second gear
    first_tap = 4.0;
    run(1'b0, 1'b1, 2'd1);
    expect_codes("weights from above");

    // levels below the starting codes, level 0 below the reference range
    sampled = '{-3.0, 70.0, 140.0, 222.0};
    first_tap = 6.0;
    run(1'b1, 1'b0, 2'd0);
    run(1'b0, 1'b1, 2'd0);
    expect_codes("levels from above");

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
