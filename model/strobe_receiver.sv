// Strobe receiver of one slice: each phase's clock edge follows its own strobe crossing at the pads
// (rising for even, falling for odd) by the sampling delay of its codes, the bench's table moved by
// the phase's delay in the slice (its clock loads and the strobe's own edges), with random jitter. A
// clock is modelled by its rising edges alone: each edge toggles the phase's sample signal.
`timescale 1ps/1fs
`default_nettype none

module strobe_receiver (
  input  logic strobe,
  input  logic enable,
  input  logic [9:0] even_coarse,
  input  logic [4:0] even_fine,
  input  logic [9:0] odd_coarse,
  input  logic [4:0] odd_fine,
  output logic even_sample,
  output logic odd_sample,
  output real even_delay_ps,
  output real odd_delay_ps
);

  import model_pkg::*;

  function automatic int cells_on(input logic [9:0] cells);
    int count;
    count = 0;
    for (int k = 0; k < 10; k++)
      count += int'(cells[k]);
    return count;
  endfunction

  initial begin
    even_sample = 1'b0;
    odd_sample = 1'b0;
    even_delay_ps = 0.0;
    odd_delay_ps = 0.0;
  end

  always @(posedge strobe)
    if (enable) begin
      // a thermometer code: cell k on for every coarse code k and above
      assert ((even_coarse & (even_coarse + 10'd1)) == 10'd0)
        else $error("even coarse code %b is no thermometer", even_coarse);
      even_delay_ps = strobe_delay_ps(0, cells_on(even_coarse), even_fine) + strobe_slice_ps[0];
      fork
        begin
          automatic real delay = even_delay_ps + jitter_ps * gaussian();
          #(delay);
          even_sample = ~even_sample;
        end
      join_none
    end

  always @(negedge strobe)
    if (enable) begin
      assert ((odd_coarse & (odd_coarse + 10'd1)) == 10'd0)
        else $error("odd coarse code %b is no thermometer", odd_coarse);
      odd_delay_ps = strobe_delay_ps(1, cells_on(odd_coarse), odd_fine) + strobe_slice_ps[1];
      fork
        begin
          automatic real delay = odd_delay_ps + jitter_ps * gaussian();
          #(delay);
          odd_sample = ~odd_sample;
        end
      join_none
    end

endmodule

`default_nettype wire
