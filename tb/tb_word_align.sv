// Unit bench of the marker alignment across eight rx_gearboxes. Each slice sees the marker frame
// (one marker word, seven words of level 0) late by its own number of symbols and on its own 1 GHz
// clock phase and start; after alignment every slice must deliver the frame in the same words, with
// a word of delay to spare below it.
`timescale 1ps/1ps
`default_nettype none

module tb_word_align;

  localparam logic [31:0] MARKER = 32'h40454051;
  localparam int SLICES = 8;

  int checks = 0, failures = 0;
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  int order, scenario, wrong_symbols;
  int skew [SLICES];
  int phase [SLICES];
  int forward [SLICES] = '{0, 3, 9, 14, 5, 20, 1, 11};
  int phases [SLICES] = '{0, 250, 500, 750, 125, 375, 625, 875};
  initial begin
    if (!$value$plusargs("order=%d", order)) $fatal(1, "no +order");
    if (!$value$plusargs("scenario=%d", scenario)) $fatal(1, "no +scenario");
    for (int i = 0; i < SLICES; i++) begin
      skew[i] = order ? forward[SLICES - 1 - i] : forward[i];
      phase[i] = phases[i];
    end
    // scenario 2 puts slice 6 four words late, half a frame, which needs more delay than a gearbox has
    if (scenario == 2)
      skew[6] = 64;
    // scenarios 3 and 4 send slice 5 two and three wrong symbols in every second marker
    wrong_symbols = (scenario == 3) ? 2 : (scenario == 4) ? 3 : 0;
  end

  // level of symbol n of the frame as slice i receives it
  function automatic logic [1:0] frame_level(input int i, input int n);
    int word, symbol;
    logic [1:0] level;
    if (n < 0)
      return 2'd0;
    word = (n / 16) % 8;
    symbol = n % 16;
    if (word != 0)
      return 2'd0;
    level = MARKER[2 * symbol] ? 2'd3 : 2'd0;
    if (i == 5 && (n / 128) % 2 == 1 && symbol < wrong_symbols)
      level = MARKER[2 * symbol] ? 2'd2 : 2'd1;
    return level;
  endfunction

  logic clk = 1'b0, rst_n = 1'b1;
  always #1000 clk = ~clk;

  logic [SLICES-1:0] rx_clock = '0;
  logic [SLICES-1:0][7:0][3:0] deser = '0;
  logic [SLICES-1:0] valid, marker_found;
  logic [SLICES-1:0][3:0] marker_slip, slip;
  logic [SLICES-1:0][1:0] word_delay;
  logic [SLICES-1:0][31:0] data;
  logic start = 1'b0, busy, done, failed;
  logic [3:0] cause;

  for (genvar i = 0; i < SLICES; i++) begin : slice
    logic ready;
    // each clock starts on its own edge, as dividers released a clock edge apart
    initial begin
      #(phase[i] + 3000 * i + 1);
      forever #500 rx_clock[i] = ~rx_clock[i];
    end

    // at each falling edge the deserialiser holds the eight symbols that ended before it
    int last;
    logic [1:0] even_level, odd_level;
    logic [31:0] word;
    always @(negedge rx_clock[i]) begin
      last = ($time - 500 - phase[i]) / 125;
      word = '0;
      for (int j = 0; j < 4; j++) begin
        even_level = (scenario == 1 && i == 3) ? 2'd0 : frame_level(i, last - 8 + 2 * j - skew[i]);
        odd_level = (scenario == 1 && i == 3) ? 2'd0 : frame_level(i, last - 7 + 2 * j - skew[i]);
        for (int s = 0; s < 3; s++) begin
          word[4 * s + j] = (even_level > s);
          word[4 * (4 + s) + j] = (odd_level > s);
        end
      end
      deser[i] <= word;
    end

    rx_gearbox receive (
      .rx_clock(rx_clock[i]), .rx_rst_n(rst_n), .deser(deser[i]), .clk(clk), .rst_n(rst_n), .restart(1'b0),
      .pairing(2'd0), .slip(slip[i]), .word_delay(word_delay[i]), .ready(ready), .fifo_error(),
      .phase_valid(), .decision(), .even_middle(), .odd_middle(), .even_b1(), .even_b0(), .odd_b1(),
      .odd_b0(), .middle(), .valid(valid[i]), .first_phase(), .level(), .bubble(), .error(),
      .data(data[i]), .marker_found(marker_found[i]), .marker_slip(marker_slip[i]));
  end

  word_align #(.SLICES(SLICES)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .valid(valid), .marker_found(marker_found),
    .marker_slip(marker_slip), .data(data), .slip(slip), .word_delay(word_delay), .busy(busy), .done(done),
    .failed(failed), .cause(cause));

  initial begin
    int markers, mixed, wrong;
    #1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (40) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int w = 0; w < 400 && !done; w++)
      @(negedge clk);
    check(done, "alignment ends");

    for (int i = 0; i < SLICES; i++)
      $display("slice %0d: slip %0d word delay %0d", i, slip[i], word_delay[i]);

    if (scenario == 0 || scenario == 3) begin
      check(!failed, $sformatf("alignment passes (cause %0d)", cause));
      for (int i = 0; i < SLICES; i++)
        check(word_delay[i] >= 2'd1, $sformatf("slice %0d keeps a word of delay to spare below", i));
    end

    if (scenario == 0) begin
      // every slice delivers the frame in the same words: the marker, then seven words of zeros
      markers = 0;
      mixed = 0;
      wrong = 0;
      for (int w = 0; w < 32; w++) begin
        @(negedge clk);
        for (int i = 0; i < SLICES; i++)
          if (data[i] !== data[0])
            mixed++;
        if (data[0] === MARKER)
          markers++;
        else if (data[0] !== 32'd0)
          wrong++;
      end
      check(mixed == 0, $sformatf("%0d slice words differ from slice 0", mixed));
      check(markers == 4, $sformatf("%0d markers in 32 words, expected 4", markers));
      check(wrong == 0, $sformatf("%0d words neither marker nor zero", wrong));
    end else if (scenario == 1) begin
      check(failed && cause == 4'd2, $sformatf("a slice without the marker fails with cause 2 (cause %0d)", cause));
    end else if (scenario == 2) begin
      check(failed && cause == 4'd3, $sformatf("a slice four words late fails with cause 3 (cause %0d)", cause));
    end else if (scenario == 4) begin
      check(failed && cause == 4'd4, $sformatf("three wrong marker symbols fail with cause 4 (cause %0d)", cause));
    end

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
