// 1:4 deserialiser of one slicer: a shift register on the phase clock's edges, captured by the 1 GHz
// clock
`timescale 1ps/1fs
`default_nettype none

module deserialiser (
  input  logic sample,
  input  logic d,
  input  logic clk1g,
  output logic [3:0] q
);

  logic [3:0] shift;

  initial begin
    shift = '0;
    q = '0;
  end

  always @(sample)
    shift <= {shift[2:0], d};

  // q0 the oldest
  always @(posedge clk1g)
    q <= {shift[0], shift[1], shift[2], shift[3]};

endmodule

`default_nettype wire
