// Unit bench of rx_gearbox: deserialiser words made from a known symbol stream, paired, slipped,
// delayed and decoded, against the stream's own levels, error bits and Gray bits
`timescale 1ps/1ps
`default_nettype none

module tb_rx_gearbox;

  logic clk = 1'b0, rx_clock = 1'b0, rst_n = 1'b1, rx_rst_n = 1'b1;
  always #1000 clk = ~clk;
  initial begin
    #137;
    forever #500 rx_clock = ~rx_clock;
  end

  int checks = 0, failures = 0;
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // deserialiser words a 1 GHz cycle, and each symbol as {error, bubble, level, b0, b1}
  logic [31:0] deser_words [0:1023];
  logic [5:0] symbols [0:8191];
  int cycles, pairing_code;
  initial begin
    string path;
    if (!$value$plusargs("deser=%s", path)) $fatal(1, "no +deser file");
    $readmemh(path, deser_words);
    if (!$value$plusargs("symbols=%s", path)) $fatal(1, "no +symbols file");
    $readmemb(path, symbols);
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("pairing=%d", pairing_code)) $fatal(1, "no +pairing");
  end

  logic [7:0][3:0] deser = '0;
  logic [1:0] pairing = '0;
  logic [3:0] slip = '0;
  logic [1:0] word_delay = '0;
  logic ready, fifo_error, valid, first_phase, marker_found, phase_valid;
  logic [15:0][1:0] level;
  logic [15:0] bubble, error, middle;
  logic [31:0] data;
  logic [3:0] marker_slip;
  logic [7:0] decision, even_middle, odd_middle, even_b1, even_b0, odd_b1, odd_b0;

  rx_gearbox dut (
    .rx_clock(rx_clock), .rx_rst_n(rx_rst_n), .deser(deser), .clk(clk), .rst_n(rst_n), .restart(1'b0),
    .pairing(pairing), .slip(slip), .word_delay(word_delay), .ready(ready), .fifo_error(fifo_error),
    .phase_valid(phase_valid), .decision(decision), .even_middle(even_middle), .odd_middle(odd_middle),
    .even_b1(even_b1), .even_b0(even_b0), .odd_b1(odd_b1), .odd_b0(odd_b0), .middle(middle),
    .valid(valid), .first_phase(first_phase), .level(level), .bubble(bubble), .error(error), .data(data),
    .marker_found(marker_found), .marker_slip(marker_slip));

  int cycle = 0;
  always @(negedge rx_clock)
    if (rx_rst_n && cycle < cycles) begin
      deser <= deser_words[cycle];
      cycle <= cycle + 1;
    end

  // find where a word starts in the stream
  function automatic int located(input logic [31:0] word_level, input logic [15:0] word_error);
    int found, mismatches;
    logic [5:0] symbol;
    found = -1;
    for (int n = 0; n < 16 * cycles / 2 - 16; n++) begin
      mismatches = 0;
      for (int k = 0; k < 16; k++) begin
        symbol = symbols[n + k];
        if (symbol[3:2] !== word_level[2 * k +: 2] || symbol[5] !== word_error[k])
          mismatches++;
      end
      if (mismatches == 0 && found < 0)
        found = n;
    end
    return found;
  endfunction

  int start = -1, words = 0, wrong = 0, expected;
  logic [5:0] symbol;

  // the word now at the outputs against the stream from symbol expected
  task automatic compare();
    for (int k = 0; k < 16; k++) begin
      symbol = symbols[expected + k];
      if (level[k] !== symbol[3:2] || bubble[k] !== symbol[4] || error[k] !== symbol[5]
          || data[2 * k +: 2] !== symbol[1:0]) begin
        if (wrong < 5)
          $display("FAIL word %0d symbol %0d: level %0d bubble %b error %b bits %b, expected %0d %b %b %b",
                   words, k, level[k], bubble[k], error[k], data[2 * k +: 2], symbol[3:2], symbol[4],
                   symbol[5], symbol[1:0]);
        wrong++;
      end
    end
    words++;
  endtask

  // words are read at the falling edge, settings change there and act from the next word on
  initial begin
    #1;
    rst_n = 1'b0;
    rx_rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    rx_rst_n = 1'b1;
    pairing = 2'(pairing_code);
    wait (ready);
    repeat (6) @(negedge clk);
    check(valid, "valid words after the FIFO starts");

    // the first word fixes the stream offset
    start = located(level, error);
    check(start >= 0, "the output is a run of the stream");
    expected = start;
    for (int w = 0; w < 60; w++) begin
      check(valid, "every word valid");
      compare();
      check(first_phase === slip[0], "symbol 0's phase follows the slip");
      expected += 16;
      // a slip of five symbols, then two words of delay
      if (w == 19) begin
        slip = 4'd5;
        expected += 5;
      end
      if (w == 39) begin
        word_delay = 2'd2;
        expected -= 32;
      end
      @(negedge clk);
    end

    check(wrong == 0, $sformatf("%0d symbols wrong in %0d words", wrong, words));
    check(!fifo_error, "no FIFO error");
    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
