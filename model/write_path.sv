// Write path of the byte model: each slice's serialiser slots into the driver's settled levels (from
// the driver bench), decided by the far end's load midway between levels and checked as a PRBS7
`timescale 1ps/1fs
`default_nettype none

module write_path (
  input  logic clk2g,
  input  logic [7:0][3:0] msb,
  input  logic [7:0][3:0] lsb,
  input  logic clear,
  output int errors [8],
  output int symbols [8],
  output logic [7:0] locked
);

  import model_pkg::*;

  logic [7:0][13:0] history;
  int clean [8];

  initial
    for (int i = 0; i < 8; i++) begin
      errors[i] = 0;
      symbols[i] = 0;
      clean[i] = 0;
      locked[i] = 1'b0;
      history[i] = '0;
    end

  // level decided at the load: the count of thresholds midway between driver levels below it
  function automatic int decided(input real pad_mv);
    int level;
    level = 0;
    for (int k = 0; k < 3; k++)
      if (pad_mv > (driver_level_mv[k] + driver_level_mv[k + 1]) / 2.0)
        level++;
    return level;
  endfunction

  always @(posedge clk2g)
    for (int i = 0; i < 8; i++)
      for (int slot = 0; slot < 4; slot++) begin
        automatic int segments = 2 * int'(msb[i][slot]) + int'(lsb[i][slot]);
        automatic int level = decided(driver_level_mv[segments]);
        automatic logic b1 = (level >= 2);
        automatic logic b0 = (level == 1) || (level == 2);
        // each bit against the bits six and seven before it
        for (int b = 0; b < 2; b++) begin
          automatic logic bit_now = (b == 0) ? b1 : b0;
          automatic logic wrong = bit_now ^ history[i][5] ^ history[i][6];
          history[i] = {history[i][12:0], bit_now};
          if (clear) begin
            clean[i] = 0;
            locked[i] = 1'b0;
            errors[i] = 0;
            symbols[i] = 0;
          end else if (locked[i]) begin
            errors[i] += int'(wrong);
            symbols[i] += b;
          end else begin
            clean[i] = wrong ? 0 : clean[i] + 1;
            locked[i] = (clean[i] >= 64);
          end
        end
      end

endmodule

`default_nettype wire
