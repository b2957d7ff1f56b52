// offset_cal one clock at a time for the offset bench, which decides each slicer from DC operating
// points. Each line on the standard input is one clock: rst_n, start, fine_only, the decisions and
// the pass's threshold codes, in hex. After the clock's edge the outputs are written as one line.
`timescale 1ps/1ps
`default_nettype none

module offset_loop #(
  parameter int SLICERS = 8,
  parameter int VOTES = 3,
  parameter logic HIGH_SIGN = 1'b0,
  parameter int SETTLE = 1,
  parameter int NUDGE = 0
);

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fine_only = 1'b0;
  logic [SLICERS-1:0] decision = '0;
  logic [SLICERS-1:0][8:0] code = '0;
  logic [SLICERS-1:0][8:0] threshold;
  logic [SLICERS-1:0] trim_sign, slicer_failed;
  logic [SLICERS-1:0][3:0] trim_magnitude;
  logic [SLICERS-1:0][6:0] vernier;
  logic busy, done, failed;

  offset_cal #(.SLICERS(SLICERS), .VOTES(VOTES), .HIGH_SIGN(HIGH_SIGN), .SETTLE(SETTLE), .NUDGE(NUDGE)) calibration (
    .clk(clk), .rst_n(rst_n), .start(start), .fine_only(fine_only), .code(code), .decision(decision),
    .threshold(threshold), .trim_sign(trim_sign), .trim_magnitude(trim_magnitude), .vernier(vernier),
    .busy(busy), .done(done), .failed(failed), .slicer_failed(slicer_failed));

  integer fields;
  logic [31:0] reset_level, start_level, fine_level;
  logic [SLICERS-1:0] decision_word;
  logic [SLICERS-1:0][8:0] code_word;

  // The format has no trailing newline: one there would wait for the next line's first character.
  initial
    forever begin
      fields = $fscanf(32'h8000_0000, "%h %h %h %h %h", reset_level, start_level, fine_level, decision_word, code_word);
      if (fields != 5)
        $finish;
      rst_n = reset_level[0];
      start = start_level[0];
      fine_only = fine_level[0];
      decision = decision_word;
      code = code_word;
      #500 clk = 1'b1;
      #500 clk = 1'b0;
      $display("clock %h %h %h %h %h %h %h %h", busy, done, failed, slicer_failed, trim_sign, trim_magnitude,
               threshold, vernier);
      $fflush();
    end

endmodule

`default_nettype wire
