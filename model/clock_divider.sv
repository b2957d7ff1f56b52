// Divide-by-four of the even clock (each change of sample is one of its rising edges) with a synchronous start: after the reset falls, and the slice's
// own release skew has passed, clk1g first rises on rising edge divider_start of the even clock,
// then every fourth, each after the divider's delay
`timescale 1ps/1fs
`default_nettype none

module clock_divider (
  input  logic sample,
  input  logic reset,
  input  real release_skew_ps,
  output logic clk1g
);

  import model_pkg::*;

  int edges;
  real released_ps;

  initial begin
    clk1g = 1'b0;
    edges = 0;
    released_ps = 0.0;
  end

  always @(negedge reset)
    released_ps = $realtime + release_skew_ps;

  always @(sample or posedge reset)
    if (reset) begin
      edges = 0;
      clk1g = 1'b0;
    end else if ($realtime >= released_ps) begin
      edges++;
      if (edges >= int'(divider_start) && (edges - int'(divider_start)) % 2 == 0)
        fork
          begin
            automatic logic level = ((edges - int'(divider_start)) % 4 == 0);
            #(divider_delay_ps);
            clk1g = level;
          end
        join_none
    end

endmodule

`default_nettype wire
