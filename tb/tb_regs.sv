// Unit bench of regs: every code register written and read back through the bus and seen on its
// outputs, writes ignored while training, codes following the engines while training, trims and
// verniers stored by calibration pass, each phase's vernier change stored after its level-2
// weights-on search, and the read-only status registers
`timescale 1ps/1ps
`default_nettype none

module tb_regs;

  localparam int SLICES = 8;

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

  logic [9:0] address = '0;
  logic write = 1'b0;
  logic [31:0] write_data = '0, read_data;
  logic train_start, transmit_prbs;
  logic [4:0] fine_per_coarse;
  logic busy = 1'b0, done = 1'b0, failed = 1'b0;
  logic [7:0] status = 8'h5a;
  logic [31:0] training_words = 32'd1234;
  logic [SLICES-1:0][7:0] slicer_failed = 64'h0102_0408_1020_4080;
  logic [SLICES-1:0][3:0][7:0] lms_reference = '0;
  logic [SLICES-1:0][7:0][4:0] lms_weight = '0;
  logic [SLICES-1:0][7:0][8:0] lms_threshold = '0;
  logic [SLICES-1:0][3:0] strobe_even_coarse = '0, strobe_odd_coarse = '0, align_slip = '0;
  logic [SLICES-1:0][4:0] strobe_even_fine = '0, strobe_odd_fine = '0;
  logic [SLICES-1:0][1:0] strobe_pairing = '0, align_word_delay = '0;
  logic offset_store = 1'b0;
  logic [1:0] store_pass = '0, store_search = '0;
  logic [SLICES-1:0][7:0] offset_sign = '0;
  logic [SLICES-1:0][7:0][3:0] offset_magnitude = '0;
  logic [SLICES-1:0][7:0][6:0] offset_vernier = '0;
  logic [SLICES-1:0][7:0][7:0] weights_change = '0;
  logic [SLICES-1:0][7:0][6:0] vernier_zero, vernier_plus, vernier_minus;
  logic [SLICES-1:0][7:0][7:0] dfe_change;
  logic [SLICES-1:0][15:0] prbs_errors = '0;
  logic [SLICES-1:0] prbs_locked = '0;
  logic [SLICES-1:0][3:0][7:0] reference;
  logic [SLICES-1:0][7:0][8:0] threshold;
  logic [SLICES-1:0][7:0][4:0] trim_zero, trim_plus, trim_minus, weight;
  logic [SLICES-1:0][3:0] even_coarse, odd_coarse, slip;
  logic [SLICES-1:0][4:0] even_fine, odd_fine;
  logic [SLICES-1:0][1:0] pairing, word_delay;

  regs #(.SLICES(SLICES)) dut (
    .clk(clk), .rst_n(rst_n), .address(address), .write(write), .write_data(write_data), .read_data(read_data),
    .train_start(train_start), .transmit_prbs(transmit_prbs), .fine_per_coarse(fine_per_coarse), .busy(busy),
    .done(done), .failed(failed), .status(status), .training_words(training_words),
    .slicer_failed(slicer_failed), .lms_reference(lms_reference), .lms_weight(lms_weight),
    .lms_threshold(lms_threshold),
    .strobe_even_coarse(strobe_even_coarse), .strobe_even_fine(strobe_even_fine),
    .strobe_odd_coarse(strobe_odd_coarse), .strobe_odd_fine(strobe_odd_fine), .strobe_pairing(strobe_pairing),
    .align_slip(align_slip), .align_word_delay(align_word_delay), .offset_store(offset_store),
    .store_pass(store_pass), .store_search(store_search), .offset_sign(offset_sign),
    .offset_magnitude(offset_magnitude), .offset_vernier(offset_vernier), .weights_change(weights_change),
    .vernier_zero(vernier_zero), .vernier_plus(vernier_plus), .vernier_minus(vernier_minus),
    .dfe_change(dfe_change),
    .prbs_errors(prbs_errors), .prbs_locked(prbs_locked), .reference(reference), .threshold(threshold),
    .trim_zero(trim_zero), .trim_plus(trim_plus), .trim_minus(trim_minus), .weight(weight),
    .even_coarse(even_coarse), .even_fine(even_fine), .odd_coarse(odd_coarse), .odd_fine(odd_fine),
    .pairing(pairing), .slip(slip), .word_delay(word_delay));

  task automatic bus_write(input logic [9:0] where, input logic [31:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  // the read is combinational: the data for an address is there at once
  task automatic expect_read(input logic [9:0] where, input logic [31:0] expected, input string what);
    address = where;
    #1;
    check(read_data == expected, $sformatf("%s: %h reads %h, expected %h", what, where, read_data, expected));
  endtask

  // a value for each register of each slice, in its fields' widths
  function automatic logic [31:0] pattern(input int slice, input int offset);
    logic [31:0] seed;
    seed = 32'h9e37_79b9 * (slice * 16 + offset + 1);
    seed = seed ^ (seed >> 13);
    case (offset)
      0: return seed;
      1, 2, 3, 4, 5, 6, 7, 8: return seed & 32'h0007_ffff;
      9: return {7'd0, seed[24:20], 4'(seed[19:16] % 11), 7'd0, seed[8:4], 4'(seed[3:0] % 11)};
      10: return {22'd0, seed[9:4], 2'd0, 2'(seed[1:0] % 3)};
      11, 12: return seed & 32'h3fff_ffff;
      default: return seed & 32'h000f_ffff;
    endcase
  endfunction

  initial begin
    logic [31:0] value;
    logic [63:0] row;
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    expect_read(10'h000, {19'd0, 5'd24, 8'd0}, "control after reset: 24 fine codes a coarse step");
    expect_read(10'h001, {16'd0, 8'h5a, 8'd0}, "status");
    expect_read(10'h002, 32'd1234, "training time");
    expect_read(10'h003, 32'h1020_4080, "slicer flags of slices 0 to 3");
    expect_read(10'h004, 32'h0102_0408, "slicer flags of slices 4 to 7");

    // control
    @(negedge clk);
    address = 10'h000;
    write_data = 32'h0000_1403;
    write = 1'b1;
    @(posedge clk);
    #1;
    check(train_start, "train start pulse");
    @(negedge clk);
    write = 1'b0;
    @(posedge clk);
    #1;
    check(!train_start, "train start lasts one clock");
    check(transmit_prbs && fine_per_coarse == 5'd20, "transmit PRBS and fine codes a coarse step written");

    // every code register of every slice
    for (int s = 0; s < SLICES; s++)
      for (int r = 0; r <= 13; r++)
        bus_write(10'h100 + 10'(16 * s + r), pattern(s, r));
    for (int s = 0; s < SLICES; s++)
      for (int r = 0; r <= 13; r++)
        expect_read(10'h100 + 10'(16 * s + r), pattern(s, r), $sformatf("slice %0d register %0d", s, r));

    // outputs of slice 3
    value = pattern(3, 0);
    check(reference[3][0] == value[7:0] && reference[3][3] == value[31:24], "reference codes on the outputs");
    value = pattern(3, 5);
    check(threshold[3][4] == value[8:0] && trim_zero[3][4] == value[13:9] && weight[3][4] == value[18:14],
          "summer o0 fields on the outputs");
    value = pattern(3, 9);
    check(even_coarse[3] == value[3:0] && even_fine[3] == value[8:4] && odd_coarse[3] == value[19:16]
          && odd_fine[3] == value[24:20], "delays on the outputs");
    value = pattern(3, 12);
    check(trim_plus[3][4] == value[14:10] && trim_minus[3][4] == value[19:15], "outer trims of o0 on the outputs");

    // verniers of every summer of every slice; the unused bits read 0
    for (int s = 0; s < SLICES; s++)
      for (int k = 0; k < 8; k++)
        bus_write(10'h200 + 10'(16 * s + k), pattern(s, 16 + k) | 32'h0080_8080);
    for (int s = 0; s < SLICES; s++)
      for (int k = 0; k < 8; k++)
        expect_read(10'h200 + 10'(16 * s + k), pattern(s, 16 + k) & 32'hff7f_7f7f,
                    $sformatf("slice %0d verniers of summer %0d", s, k));
    expect_read(10'h208, 32'd0, "no vernier register past summer 7");
    value = pattern(4, 16 + 6);
    check(vernier_zero[4][6] == value[6:0] && vernier_plus[4][6] == value[14:8] && vernier_minus[4][6] == value[22:16]
          && dfe_change[4][6] == value[31:24], "verniers of o2 on the outputs");
    value = pattern(4, 16 + 5);
    check(vernier_zero[4][5] == value[6:0] && dfe_change[4][5] == value[31:24], "verniers of o1 on the outputs");

    // out-of-range codes are clamped
    bus_write(10'h109, 32'h000f_000f);
    check(even_coarse[0] == 4'd10 && odd_coarse[0] == 4'd10, "coarse codes above 10 are clamped");

    // while training, writes are ignored and codes follow the engines
    busy = 1'b1;
    lms_reference[2] = 32'h1122_3344;
    lms_weight[2] = {8{5'd17}};
    lms_threshold[2][3] = 9'h120;
    strobe_even_coarse[2] = 4'd6;
    strobe_odd_fine[2] = 5'd29;
    strobe_pairing[2] = 2'd2;
    align_slip[2] = 4'd11;
    align_word_delay[2] = 2'd3;
    bus_write(10'h120, 32'hdead_beef);
    @(negedge clk);
    check(reference[2] == 32'h1122_3344, "references follow the LMS while training");
    check(weight[2][7] == 5'd17 && even_coarse[2] == 4'd6 && odd_fine[2] == 5'd29, "weights and delays follow");
    check(threshold[2][3] == 9'h120, "thresholds follow");
    check(pairing[2] == 2'd2 && slip[2] == 4'd11 && word_delay[2] == 2'd3, "alignment follows");
    @(negedge clk);
    address = 10'h000;
    write_data = 32'h1;
    write = 1'b1;
    @(posedge clk);
    #1;
    check(!train_start, "no train start while training");
    write = 1'b0;

    // trims and verniers stored by pass; the zero-code pass clears the change with the weights on
    for (int pass = 0; pass < 3; pass++) begin
      offset_sign = {SLICES{8'(8'h55 << pass)}};
      offset_magnitude = {SLICES * 8{4'(pass + 3)}};
      offset_vernier = {SLICES * 8{7'(7'h41 + 7 * pass)}};
      store_pass = 2'(pass);
      @(negedge clk);
      offset_store = 1'b1;
      @(negedge clk);
      offset_store = 1'b0;
    end
    check(trim_zero[5][0] == {1'b1, 4'd3} && trim_zero[5][1] == {1'b0, 4'd3}, "zero-code trims stored");
    check(trim_plus[5][1] == {1'b1, 4'd4} && trim_minus[5][2] == {1'b1, 4'd5}, "outer trims stored");
    check(vernier_zero[5][3] == 7'h41 && vernier_plus[5][3] == 7'h48 && vernier_minus[5][3] == 7'h4f,
          "verniers stored by pass");
    check(dfe_change == '0, "changes with the weights on cleared by the zero-code pass");

    // the four weights-on searches: only a level-2 search stores, and only its searched phase
    for (int search = 0; search < 4; search++) begin
      for (int k = 0; k < 8; k++)
        row[8 * k +: 8] = 8'(16 * search + k + 1);
      weights_change = {SLICES{row}};
      store_pass = 2'd3;
      store_search = 2'(search);
      @(negedge clk);
      offset_store = 1'b1;
      @(negedge clk);
      offset_store = 1'b0;
      if (search == 1)
        check(dfe_change[2][0] == 8'd17 && dfe_change[2][3] == 8'd20 && dfe_change[2][4] == 8'd0,
              "even phase's changes stored after its level-2 search, odd phase's untouched");
    end
    check(dfe_change[2][0] == 8'd17 && dfe_change[7][4] == 8'd53 && dfe_change[7][7] == 8'd56,
          "odd phase's changes stored after its level-2 search, even phase's kept");
    check(vernier_zero[5][3] == 7'h41 && trim_zero[5][0] == {1'b1, 4'd3}, "weights-on stores leave the passes' codes");
    busy = 1'b0;

    prbs_errors[6] = 16'd77;
    prbs_locked[6] = 1'b1;
    expect_read(10'h16e, {15'd0, 1'b1, 16'd77}, "error counter of slice 6");

    $display("bench done: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
