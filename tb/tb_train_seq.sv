// Unit bench of train_seq with stand-in engines that finish a few clocks after each start: a full
// pass, then each step held back in turn, which must end in failed with that step and cause 1
// (time-out), and the failures that engines report, each with its own step and cause. Each offset
// pass must start SETTLE words into its step, with cal and offset_active up since the step began, and
// after the last pass cal must be down for SETTLE words before the sampling delays are centred. The
// weights-on step must run its four vernier searches in order, the first SETTLE words in, and hold
// cal down for SETTLE words before the words are aligned.
`timescale 1ps/1ps
`default_nettype none

module tb_train_seq;

  localparam int SLICES = 8;
  localparam logic [15:0] LIMIT = 16'd200;
  localparam int SETTLE = 20;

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

  // what the stand-ins do
  int stall_step = 0;           // this step's engine never finishes
  bit never_ready = 1'b0, pair_bad = 1'b0, align_bad = 1'b0, prbs_bad = 1'b0;
  int offset_bad_step = 0;      // this step's offset calibration flags a slicer
  bit fifo_bad = 1'b0;

  logic train_start = 1'b0;
  logic rx_enable, cal, divider_reset;
  logic [1:0] training_pattern;
  logic [SLICES-1:0] gearbox_ready = '0, fifo_error = '0;
  logic offset_start, offset_fine, offset_active, offset_store;
  logic [1:0] offset_pass, store_pass, weights_search, store_search;
  logic [SLICES-1:0] offset_done = '0, offset_failed = '0;
  logic strobe_start, data_checks;
  logic [1:0] strobe_mode;
  logic [SLICES-1:0] strobe_done = '0, strobe_failed = '0;
  logic [SLICES-1:0][3:0] strobe_cause = '0;
  logic lms_start, lms_fresh, lms_adapt_weights;
  logic [1:0] lms_first_gear;
  logic [SLICES-1:0] lms_done = '0;
  logic align_start, align_done = 1'b0, align_failed = 1'b0;
  logic [3:0] align_cause = '0;
  logic check_clear;
  logic [SLICES-1:0] check_locked = '0, check_errors = '0;
  logic busy, done, failed;
  logic [7:0] status;
  logic [31:0] training_words;

  train_seq #(.SLICES(SLICES), .LIMIT_START(LIMIT), .LIMIT_OFFSET(LIMIT), .LIMIT_COARSE(LIMIT),
              .LIMIT_PAIR(LIMIT), .LIMIT_LMS(LIMIT), .LIMIT_FINE(LIMIT), .LIMIT_ALIGN(LIMIT),
              .LIMIT_CHECK(LIMIT), .REFERENCE_SETTLE(SETTLE)) dut (
    .clk(clk), .rst_n(rst_n), .train_start(train_start), .rx_enable(rx_enable), .cal(cal),
    .divider_reset(divider_reset), .training_pattern(training_pattern), .gearbox_ready(gearbox_ready),
    .fifo_error(fifo_error), .offset_start(offset_start), .offset_fine(offset_fine), .offset_active(offset_active),
    .offset_pass(offset_pass), .weights_search(weights_search), .offset_store(offset_store),
    .store_pass(store_pass), .store_search(store_search), .offset_done(offset_done),
    .offset_failed(offset_failed), .strobe_start(strobe_start), .strobe_mode(strobe_mode),
    .data_checks(data_checks), .strobe_done(strobe_done), .strobe_failed(strobe_failed),
    .strobe_cause(strobe_cause), .lms_start(lms_start), .lms_fresh(lms_fresh),
    .lms_adapt_weights(lms_adapt_weights), .lms_first_gear(lms_first_gear), .lms_done(lms_done),
    .align_start(align_start), .align_done(align_done), .align_failed(align_failed), .align_cause(align_cause),
    .check_clear(check_clear), .check_locked(check_locked), .check_errors(check_errors), .busy(busy),
    .done(done), .failed(failed), .status(status), .training_words(training_words));

  // stand-in engines: done ten clocks after a start, cleared by the start
  int step_now;
  assign step_now = int'(status[7:4]);
  int offset_wait = -1, strobe_wait = -1, lms_wait = -1, align_wait = -1;
  int steps_seen [17];
  int stores [8], store_searches [8];
  int start_searches [8];
  bit start_fine [8];
  int released_at_align = -1;
  int stored = 0;
  int previous_step = 0;
  int held_words = 0, released_words = 0, released_at_centring = -1, cal_mismatch = 0;
  int starts_after [8];
  int started = 0;
  always @(posedge clk) begin
    int current;
    current = int'(dut.step);
    steps_seen[current] = 1;
    gearbox_ready <= (!divider_reset && !never_ready) ? '1 : '0;
    fifo_error <= (fifo_bad && current == 7) ? 8'h10 : '0;
    if (offset_start) begin
      offset_done <= '0;
      offset_wait = (stall_step == current) ? -1 : 10;
    end else if (offset_wait == 0) begin
      offset_done <= '1;
      offset_failed <= (offset_bad_step == current) ? 8'h04 : '0;
      offset_wait = -1;
    end else if (offset_wait > 0) begin
      offset_wait--;
    end
    if (strobe_start) begin
      strobe_done <= '0;
      strobe_wait = 10;
    end else if (strobe_wait == 0) begin
      if (stall_step != current) begin
        strobe_done <= '1;
        strobe_failed <= (pair_bad && current == 6) ? 8'h20 : '0;
        strobe_cause[5] <= 4'd5;
      end
      strobe_wait = -1;
    end else if (strobe_wait > 0) begin
      strobe_wait--;
    end
    if (lms_start) begin
      lms_done <= '0;
      lms_wait = 10;
    end else if (lms_wait == 0) begin
      if (stall_step != current)
        lms_done <= '1;
      lms_wait = -1;
    end else if (lms_wait > 0) begin
      lms_wait--;
    end
    if (align_start) begin
      align_done <= 1'b0;
      align_wait = 10;
    end else if (align_wait == 0) begin
      if (stall_step != current) begin
        align_done <= 1'b1;
        align_failed <= align_bad;
        align_cause <= 4'd3;
      end
      align_wait = -1;
    end else if (align_wait > 0) begin
      align_wait--;
    end
    if (offset_store) begin
      store_searches[stored] = int'(store_search);
      stores[stored++] = int'(store_pass);
    end
    // offset steps: clocks held under cal before each start, and released before the centring
    if (current != previous_step)
      held_words = 0;
    previous_step = current;
    if ((current >= 2 && current <= 4) || current == 12) begin
      if (cal && offset_active)
        held_words++;
      else
        released_words++;
      if (cal != offset_active)
        cal_mismatch++;
    end else begin
      held_words = 0;
    end
    if (offset_start) begin
      start_fine[started] = offset_fine;
      start_searches[started] = int'(weights_search);
      starts_after[started++] = held_words;
      held_words = 0;
    end
    if (align_start && current == 13 && released_words > 0)
      released_at_align = released_words;
    // the start is seen in the clock after the step moved on
    if (strobe_start && current == 5 && released_words > 0)
      released_at_centring = released_words;
    if (current < 2 || (current > 4 && current != 12 && !strobe_start && !align_start))
      released_words = 0;
    check_locked <= (current == 14 && stall_step != 14) ? '1 : '0;
    check_errors <= (prbs_bad && current == 14) ? 8'h01 : '0;
  end

  task automatic train(input string name, input logic [7:0] expected_status, input bit expect_done);
    int clocks;
    for (int i = 0; i < 17; i++)
      steps_seen[i] = 0;
    @(negedge clk);
    train_start = 1'b1;
    @(negedge clk);
    train_start = 1'b0;
    clocks = 0;
    while (busy && clocks < 5000) begin
      @(negedge clk);
      clocks++;
    end
    check(!busy, {name, ": ends"});
    check(done == expect_done && failed == !expect_done, $sformatf("%s: done %b failed %b", name, done, failed));
    check(status == expected_status, $sformatf("%s: status %h, expected %h", name, status, expected_status));
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    check(!busy && !done && !failed && !rx_enable && divider_reset, "idle after reset");

    stored = 0;
    started = 0;
    train("full pass", 8'hf0, 1'b1);
    // counted at each rising edge through the one that sees the start: the references have held for
    // SETTLE words and the clock that raises the start
    check(started == 7 && starts_after[0] == SETTLE + 2 && starts_after[1] == SETTLE + 2 && starts_after[2] == SETTLE + 2
          && starts_after[3] == SETTLE + 2,
          $sformatf("passes started after %0d %0d %0d %0d words under cal (%0d starts)", starts_after[0], starts_after[1],
                    starts_after[2], starts_after[3], started));
    check(released_at_centring == SETTLE + 1, $sformatf("centring started %0d words after cal fell", released_at_centring));
    check(released_at_align == SETTLE + 1, $sformatf("alignment started %0d words after cal fell", released_at_align));
    check(cal_mismatch == 0, "offset_active follows cal");
    check(stored == 7 && stores[0] == 0 && stores[1] == 1 && stores[2] == 2,
          $sformatf("trims stored for passes %0d %0d %0d (%0d stores)", stores[0], stores[1], stores[2], stored));
    for (int k = 0; k < 7; k++)
      check(start_fine[k] == (k >= 3), $sformatf("start %0d %s the vernier alone", k, (k >= 3) ? "searches" : "does not search"));
    for (int k = 3; k < 7; k++) begin
      check(start_searches[k] == k - 3, $sformatf("weights-on start %0d in search %0d", k - 3, start_searches[k]));
      check(stores[k] == 3 && store_searches[k] == k - 3,
            $sformatf("weights-on store %0d: pass %0d search %0d", k - 3, stores[k], store_searches[k]));
    end
    for (int s = 1; s <= 14; s++)
      check(steps_seen[s] == 1, $sformatf("full pass went through step %0d", s));
    check(rx_enable && !divider_reset && !cal, "receiver enabled after training");
    check(training_words > 0, "training time counted");

    // every step held back in turn ends in its own time-out
    never_ready = 1'b1;
    train("no FIFO start", 8'h11, 1'b0);
    never_ready = 1'b0;
    for (int s = 2; s <= 13; s++) begin
      stall_step = s;
      train($sformatf("step %0d held", s), {4'(s), 4'd1}, 1'b0);
      check(!cal && !offset_active, $sformatf("step %0d held: calibration short released", s));
    end
    // the PRBS check has a fixed length, so a checker that never locks is an error, not a time-out
    stall_step = 14;
    train("checker never locks", 8'he3, 1'b0);
    stall_step = 0;

    // failures that the engines report
    offset_bad_step = 2;
    train("slicer beyond trim range", 8'h22, 1'b0);
    offset_bad_step = 12;
    train("vernier beyond range with the weights on", 8'hc2, 1'b0);
    check(!cal && !offset_active, "vernier beyond range: calibration short released");
    offset_bad_step = 0;
    pair_bad = 1'b1;
    train("no pairing", 8'h65, 1'b0);
    pair_bad = 1'b0;
    align_bad = 1'b1;
    train("alignment failed", 8'hd3, 1'b0);
    align_bad = 1'b0;
    prbs_bad = 1'b1;
    train("PRBS errors", 8'he3, 1'b0);
    prbs_bad = 1'b0;
    fifo_bad = 1'b1;
    train("FIFO error", 8'h78, 1'b0);
    fifo_bad = 1'b0;

    train("full pass again", 8'hf0, 1'b1);

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
