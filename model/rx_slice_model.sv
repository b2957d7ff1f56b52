// Receiver of one slice in the byte model: strobe receiver, four summers and slicers on each phase
// with the DFE across the phases, a deserialiser on every slicer and the 1 GHz divider, whose reset
// release the slice sees late by its own skew
`timescale 1ps/1fs
`default_nettype none

module rx_slice_model #(
  parameter int SLICE = 0
) (
  input  logic strobe,
  input  logic enable,
  input  logic cal,
  input  logic divider_reset,
  input  logic [3:0][7:0] reference_code,
  input  logic [7:0] calibration_code,
  input  logic [7:0][7:0] threshold_magnitude,
  input  logic [7:0] threshold_sign,
  input  logic [7:0][3:0] trim_magnitude,
  input  logic [7:0] trim_sign,
  input  logic [7:0][4:0] weight_code,
  input  logic [9:0] even_coarse,
  input  logic [4:0] even_fine,
  input  logic [9:0] odd_coarse,
  input  logic [4:0] odd_fine,
  output logic clk1g,
  output logic [7:0][3:0] deser,
  output real even_delay_ps,
  output real odd_delay_ps
);

  import model_pkg::*;

  // each change of a sample signal is a rising edge of that phase's clock
  logic even_sample, odd_sample;
  strobe_receiver strobe_rx (
    .strobe(strobe), .enable(enable), .even_coarse(even_coarse), .even_fine(even_fine),
    .odd_coarse(odd_coarse), .odd_fine(odd_fine), .even_sample(even_sample), .odd_sample(odd_sample),
    .even_delay_ps(even_delay_ps), .odd_delay_ps(odd_delay_ps));

  clock_divider divider (.sample(even_sample), .reset(divider_reset), .release_skew_ps(divider_skew_ps[SLICE]),
                         .clk1g(clk1g));

  // each phase's level from its three data slicers, the one before and the edge that decided it
  logic [7:0] decision;
  int even_level, odd_level, even_older, odd_older;
  real even_edge_ps, odd_edge_ps;
  assign even_level = int'(decision[0]) + int'(decision[1]) + int'(decision[2]);
  assign odd_level = int'(decision[4]) + int'(decision[5]) + int'(decision[6]);
  initial begin
    even_older = 0;
    odd_older = 0;
    even_edge_ps = -1.0e9;
    odd_edge_ps = -1.0e9;
  end
  always @(even_sample) begin
    even_older <= even_level;
    even_edge_ps <= $realtime;
  end
  always @(odd_sample) begin
    odd_older <= odd_level;
    odd_edge_ps <= $realtime;
  end

  // summers e0 e1 e2 ee on the even clock, o0 o1 o2 oe on the odd; references v, vl, vh, ve
  for (genvar k = 0; k < 8; k++) begin : summer
    localparam int REFERENCE = (k % 4 == 0) ? 1 : (k % 4 == 1) ? 0 : (k % 4 == 2) ? 2 : 3;
    logic sample;
    assign sample = (k < 4) ? even_sample : odd_sample;
    summer_slicer #(.SLICE(SLICE), .SUMMER(k)) slicer (
      .sample(sample), .cal(cal), .reference_code(reference_code[REFERENCE]),
      .calibration_code(calibration_code),
      .threshold_magnitude(threshold_magnitude[k]), .threshold_sign(threshold_sign[k]),
      .trim_magnitude(trim_magnitude[k]), .trim_sign(trim_sign[k]), .weight(weight_code[k]),
      .previous_level((k < 4) ? odd_level : even_level), .older_level((k < 4) ? odd_older : even_older),
      .previous_edge_ps((k < 4) ? odd_edge_ps : even_edge_ps), .decision(decision[k]));
    deserialiser deserialiser (.sample(sample), .d(decision[k]), .clk1g(clk1g), .q(deser[k]));
  end

endmodule

`default_nettype wire
