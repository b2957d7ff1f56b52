// Unit bench of tx_gearbox: the serialiser slots against the segment streams of escarp/pattern.py
`timescale 1ps/1ps
`default_nettype none

module tb_tx_gearbox;

  logic clk = 1'b0, clk2g = 1'b0, rst_n = 1'b1, rst2g_n = 1'b1;
  always #1000 clk = ~clk;
  always #250 clk2g = ~clk2g;

  int checks = 0, failures = 0;
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // reference: words in, and the MSB and LSB streams, one symbol a line
  logic [31:0] words [0:63];
  logic [1:0] streams [0:1023];
  int count;
  initial begin
    string path;
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words file");
    $readmemh(path, words);
    if (!$value$plusargs("streams=%s", path)) $fatal(1, "no +streams file");
    $readmemb(path, streams);
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
  end

  logic [31:0] data = '0;
  logic [3:0] msb, lsb;
  tx_gearbox dut (.clk(clk), .rst_n(rst_n), .data(data), .clk2g(clk2g), .rst2g_n(rst2g_n), .msb(msb), .lsb(lsb));

  // slots as the serialiser takes them, slot 0 first
  logic [1:0] received [0:4095];
  int slots = 0;
  always @(posedge clk2g)
    if (rst2g_n) begin
      for (int k = 0; k < 4; k++)
        received[4 * slots + k] = {msb[k], lsb[k]};
      slots++;
    end

  initial begin
    int start;
    #1;
    rst_n = 1'b0;
    rst2g_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    rst2g_n = 1'b1;
    for (int w = 0; w < count; w++) begin
      @(negedge clk);
      data = words[w];
    end
    repeat (6) @(negedge clk);

    // the latency is found once, on the first word, then every symbol must follow
    start = -1;
    for (int s = 0; s < 64 && start < 0; s++) begin
      bit same;
      same = 1'b1;
      for (int k = 0; k < 16; k++)
        if (received[s + k] !== streams[k])
          same = 1'b0;
      if (same)
        start = s;
    end
    check(start >= 0, "the first word appears in the slots");
    if (start >= 0) begin
      int wrong;
      wrong = 0;
      for (int k = 0; k < 16 * count; k++)
        if (received[start + k] !== streams[k]) begin
          if (wrong < 5)
            $display("FAIL symbol %0d: msb, lsb %b, expected %b", k, received[start + k], streams[k]);
          wrong++;
        end
      check(wrong == 0, $sformatf("%0d of %0d symbols wrong", wrong, 16 * count));
      check(start % 4 == 0, "each word starts on slot 0");
    end

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
