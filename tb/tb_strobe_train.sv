// Unit bench of strobe_train against behavioural sampling delays and eyes: each phase's delay is a
// base plus equal coarse and fine steps (slightly different between the phases), and a phase makes
// errors when its delay lies outside the eye, which repeats every UI (125 ps)
`timescale 1ps/1ps
`default_nettype none

module tb_strobe_train;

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

  // delays and eyes, ps
  real even_base = 139.5, even_coarse_step = 22.3, even_fine_step = 0.93;
  real odd_base = 141.0, odd_coarse_step = 22.0, odd_fine_step = 0.95;
  real even_centre = 230.0, odd_centre = 236.0;
  real burst_width = 105.0, data_width = 60.0;   // the burst is closed only near its crossings
  bit odd_blind = 1'b0;
  logic [1:0] good_pairing = 2'd1;
  bit no_pairing = 1'b0;

  logic start = 1'b0, data = 1'b0;
  logic [1:0] mode = '0;
  logic clear_checks, busy, done, failed;
  logic [1:0] pairing;
  logic [3:0] even_coarse, odd_coarse, cause;
  logic [4:0] even_fine, odd_fine;
  logic even_error, odd_error, stream_error;

  strobe_train #(.SETTLE_WORDS(6), .WINDOW_WORDS(16), .WALK_STEP(2)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .fine_per_coarse(5'd24),
    .clear_checks(clear_checks), .check_valid(1'b1), .even_error(even_error), .odd_error(odd_error),
    .stream_error(stream_error), .pairing(pairing), .even_coarse(even_coarse), .even_fine(even_fine),
    .odd_coarse(odd_coarse), .odd_fine(odd_fine), .busy(busy), .done(done), .failed(failed), .cause(cause));

  function automatic real even_delay();
    return even_base + even_coarse_step * real'(even_coarse) + even_fine_step * real'(even_fine);
  endfunction

  function automatic real odd_delay();
    return odd_base + odd_coarse_step * real'(odd_coarse) + odd_fine_step * real'(odd_fine);
  endfunction

  // distance from the nearest copy of the eye centre, which repeats every UI
  function automatic real off_centre(input real delay, input real centre);
    real offset;
    offset = delay - centre;
    while (offset > 62.5)
      offset -= 125.0;
    while (offset < -62.5)
      offset += 125.0;
    return offset;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // checker flags a word after the code reaches it
  always @(posedge clk) begin
    real width;
    width = data ? data_width : burst_width;
    even_error <= magnitude(off_centre(even_delay(), even_centre)) > width / 2.0;
    odd_error <= odd_blind || magnitude(off_centre(odd_delay(), odd_centre)) > width / 2.0;
    stream_error <= no_pairing || (pairing != good_pairing);
  end

  task automatic train(input logic [1:0] train_mode, input logic data_checks);
    int clocks;
    mode = train_mode;
    data = data_checks;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 0;
    while (!done && clocks < 20000) begin
      @(negedge clk);
      clocks++;
    end
    check(done && !busy, $sformatf("mode %0d ends after %0d clocks", train_mode, clocks));
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // coarse centring: the eye nearest the middle of the range, both phases on the same one
    train(2'd0, 1'b0);
    check(!failed, $sformatf("coarse centring passes (cause %0d)", cause));
    check(magnitude(even_delay() - even_centre) < 12.0,
          $sformatf("coarse even delay %.1f ps, eye centre %.1f", even_delay(), even_centre));
    check(magnitude(odd_delay() - odd_centre) < 12.0,
          $sformatf("coarse odd delay %.1f ps, eye centre %.1f", odd_delay(), odd_centre));

    // fine centring on the narrower data eye
    train(2'd1, 1'b1);
    check(!failed, $sformatf("fine centring passes (cause %0d)", cause));
    check(magnitude(even_delay() - even_centre) < 2.0,
          $sformatf("fine even delay %.2f ps, eye centre %.1f", even_delay(), even_centre));
    check(magnitude(odd_delay() - odd_centre) < 2.0,
          $sformatf("fine odd delay %.2f ps, eye centre %.1f", odd_delay(), odd_centre));

    // pairing
    train(2'd2, 1'b1);
    check(!failed && pairing == good_pairing, $sformatf("pairing %0d found", pairing));

    // a data eye 40 ps above the centre, beyond its half width: the walk seeks it upwards
    even_centre = 270.0;
    train(2'd1, 1'b1);
    check(!failed, $sformatf("fine centring seeks an eye above a dirty centre (cause %0d)", cause));
    check(magnitude(even_delay() - even_centre) < 2.0,
          $sformatf("sought even delay %.2f ps, eye centre %.1f", even_delay(), even_centre));
    // and back 40 ps below it, downwards
    even_centre = 230.0;
    train(2'd1, 1'b1);
    check(!failed, $sformatf("fine centring seeks an eye below a dirty centre (cause %0d)", cause));
    check(magnitude(even_delay() - even_centre) < 2.0,
          $sformatf("sought even delay %.2f ps, eye centre %.1f", even_delay(), even_centre));
    check(magnitude(odd_delay() - odd_centre) < 2.0,
          $sformatf("odd delay %.2f ps stays on its eye centre %.1f", odd_delay(), odd_centre));

    // a centre that has moved off its eye by more than a coarse step fails the fine step
    even_centre = 290.0;
    train(2'd1, 1'b1);
    check(failed && cause == 4'd6, $sformatf("even centre off its eye fails with cause 6 (cause %0d)", cause));
    even_centre = 230.0;

    // no pairing passes
    no_pairing = 1'b1;
    train(2'd2, 1'b1);
    check(failed && cause == 4'd5, $sformatf("no pairing fails with cause 5 (cause %0d)", cause));
    no_pairing = 1'b0;

    // the odd eye half a UI away from the even one: the phases would sample the same symbols
    odd_centre = 230.0 + 62.5;
    train(2'd0, 1'b0);
    check(failed && cause == 4'd4, $sformatf("phases half a UI apart fail with cause 4 (cause %0d)", cause));

    // no odd eye at all
    odd_centre = 236.0;
    odd_blind = 1'b1;
    train(2'd0, 1'b0);
    check(failed && cause == 4'd3, $sformatf("no odd eye fails with cause 3 (cause %0d)", cause));

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
