// Unit bench of prbs_gen and prbs_check against the PRBS7 of escarp/pattern.py
`timescale 1ps/1ps
`default_nettype none

module tb_prbs;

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

  // reference words: the sequence from its seed, and the same sequence five bits later
  logic [31:0] reference [0:63];
  logic [31:0] shifted [0:63];
  int words;
  initial begin
    string path;
    if (!$value$plusargs("reference=%s", path)) $fatal(1, "no +reference file");
    $readmemh(path, reference);
    if (!$value$plusargs("shifted=%s", path)) $fatal(1, "no +shifted file");
    $readmemh(path, shifted);
    if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words count");
  end

  // generator
  logic enable = 1'b0;
  logic [31:0] generated;
  prbs_gen #(.WIDTH(32)) generator (
    .clk(clk), .rst_n(rst_n), .enable(enable), .load(1'b0), .seed(7'h7f), .data(generated));

  // word checker and a checker of one bit in four
  logic clear = 1'b0, valid = 1'b0;
  logic [31:0] data = '0;
  logic locked, word_error;
  logic [15:0] errors;
  prbs_check #(.WIDTH(32)) word_checker (
    .clk(clk), .rst_n(rst_n), .clear(clear), .valid(valid), .data(data), .locked(locked),
    .word_error(word_error), .error_count(errors));

  logic [7:0] quarter = '0;
  logic quarter_locked, quarter_error;
  logic [15:0] quarter_errors;
  prbs_check #(.WIDTH(8)) quarter_checker (
    .clk(clk), .rst_n(rst_n), .clear(clear), .valid(valid), .data(quarter), .locked(quarter_locked),
    .word_error(quarter_error), .error_count(quarter_errors));

  // bits of the shifted sequence for the one-in-four checker
  function automatic logic [7:0] every_fourth(input int word, input int offset);
    logic [7:0] result;
    for (int i = 0; i < 8; i++) begin
      int bit_index;
      bit_index = 32 * word + 4 * i + offset;
      result[i] = shifted[bit_index / 32][bit_index % 32];
    end
    return result;
  endfunction

  task automatic feed(input logic [31:0] word, input logic [7:0] quarter_word);
    @(negedge clk);
    data = word;
    quarter = quarter_word;
    valid = 1'b1;
    @(negedge clk);
    valid = 1'b0;
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // generator against the reference, from reset
    @(negedge clk);
    enable = 1'b1;
    for (int w = 0; w < words; w++) begin
      @(posedge clk);
      #1;
      check(generated === reference[w], $sformatf("generated word %0d %h, expected %h", w, generated, reference[w]));
    end
    enable = 1'b0;

    // checker on a clean sequence that starts five bits in
    for (int w = 0; w < 12; w++)
      feed(shifted[w], every_fourth(w, 0));
    check(locked, "checker locked on the clean sequence");
    check(errors == 0, $sformatf("clean sequence counted %0d errors", errors));
    check(quarter_locked && quarter_errors == 0,
          $sformatf("one bit in four: locked %b, %0d errors", quarter_locked, quarter_errors));

    // one wrong bit at bit 4 is flagged there and at bits 10 and 11
    feed(shifted[12] ^ 32'h0000_0010, every_fourth(12, 0));
    check(word_error && errors == 3, $sformatf("one wrong bit counted %0d errors, expected 3", errors));
    check(!locked, "an error drops the lock");
    feed(shifted[13], every_fourth(13, 0));
    check(!word_error && errors == 3, "the next clean word adds no error");

    // two wrong bits in the quarter checker's stream
    feed(shifted[14], every_fourth(14, 0) ^ 8'h09);
    feed(shifted[15], every_fourth(15, 0));
    check(errors == 3 && quarter_errors == 6,
          $sformatf("quarter stream: %0d errors, expected 6 (word checker still 3: %0d)", quarter_errors, errors));

    // a wrong bit at the end of a word is flagged in the next word
    feed(shifted[16] ^ 32'h8000_0000, every_fourth(16, 0));
    feed(shifted[17], every_fourth(17, 0));
    check(errors == 6, $sformatf("wrong last bit: %0d errors, expected 6", errors));

    // clear restarts counts and lock; the first word after it only fills the history
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    check(errors == 0 && !locked, "clear empties the count and the lock");
    feed(32'hffff_ffff, 8'hff);
    check(errors == 0, "the first word after a clear is not checked");
    for (int w = 0; w < 6; w++)
      feed(32'hffff_ffff, 8'hff);
    check(errors == 6 * 32, $sformatf("all ones: %0d errors, expected %0d", errors, 6 * 32));
    check(quarter_errors == 6 * 8, $sformatf("all ones, one in four: %0d errors, expected 48", quarter_errors));
    check(!locked, "no lock on all ones");

    // zeros obey the recurrence, so a word of zeros is an error of its own
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < 6; w++)
      feed(32'd0, 8'd0);
    check(errors == 5 && quarter_errors == 5 && !locked && !quarter_locked,
          $sformatf("zeros: %0d and %0d errors, expected 5 each (the first word fills the history)", errors,
                    quarter_errors));

    // one bit in three is another sequence, which the checker must reject
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < 8; w++) begin
      logic [7:0] thirds;
      for (int i = 0; i < 8; i++)
        thirds[i] = shifted[(24 * w + 3 * i) / 32][(24 * w + 3 * i) % 32];
      feed(shifted[w], thirds);
    end
    check(quarter_errors > 0 && !quarter_locked, "one bit in three does not pass as a PRBS7");

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
