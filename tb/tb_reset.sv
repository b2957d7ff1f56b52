// Reset test of escarp_byte: reset held with every clock running, then released; every output bit
// that is x or z after it is counted, and so is every unknown bit read from any register address
`timescale 1ps/1ps
`default_nettype none

module tb_reset;

  localparam int SLICES = 8;

  logic clk = 1'b0, clk2g = 1'b0, rst_n = 1'b1;
  logic [SLICES-1:0] rx_clock = '0;
  always #1000 clk = ~clk;
  always #250 clk2g = ~clk2g;
  always #500 rx_clock = ~rx_clock;

  logic [9:0] reg_address = '0;
  logic reg_write = 1'b0;
  logic [31:0] reg_write_data = '0, reg_read_data;
  logic [SLICES-1:0][31:0] tx_data = '0, rx_data;
  logic rx_valid, training_done, training_failed, rx_enable, rx_cal, rx_divider_reset;
  logic [SLICES-1:0][3:0] tx_msb, tx_lsb;
  logic [SLICES-1:0][7:0][3:0] rx_deser = '0;
  logic [1:0] training_pattern;
  logic [SLICES-1:0][3:0][7:0] reference_code;
  logic [SLICES-1:0][7:0] calibration_code;
  logic [SLICES-1:0][7:0][7:0] threshold_magnitude;
  logic [SLICES-1:0][7:0] threshold_sign, trim_sign;
  logic [SLICES-1:0][7:0][3:0] trim_magnitude;
  logic [SLICES-1:0][7:0][4:0] weight_code;
  logic [SLICES-1:0][9:0] even_coarse, odd_coarse;
  logic [SLICES-1:0][4:0] even_fine, odd_fine;

  escarp_byte dut (
    .clk(clk), .clk2g(clk2g), .rst_n(rst_n), .reg_address(reg_address), .reg_write(reg_write),
    .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .tx_data(tx_data), .rx_data(rx_data),
    .rx_valid(rx_valid), .training_done(training_done), .training_failed(training_failed), .tx_msb(tx_msb),
    .tx_lsb(tx_lsb), .rx_clock(rx_clock), .rx_deser(rx_deser), .rx_enable(rx_enable), .rx_cal(rx_cal),
    .rx_divider_reset(rx_divider_reset), .training_pattern(training_pattern), .reference_code(reference_code),
    .calibration_code(calibration_code),
    .threshold_magnitude(threshold_magnitude), .threshold_sign(threshold_sign), .trim_magnitude(trim_magnitude),
    .trim_sign(trim_sign), .weight_code(weight_code), .even_coarse(even_coarse), .even_fine(even_fine),
    .odd_coarse(odd_coarse), .odd_fine(odd_fine));

  // every output, bit by bit
  localparam int BITS = 32 + SLICES * 32 + 3 + 2 * SLICES * 4 + 3 + 2 + SLICES * 32 + SLICES * 8 + SLICES * 64 + SLICES * 8
                        + SLICES * 32 + SLICES * 8 + SLICES * 40 + 2 * SLICES * 10 + 2 * SLICES * 5;
  logic [BITS-1:0] outputs;
  assign outputs = {reg_read_data, rx_data, rx_valid, training_done, training_failed, tx_msb, tx_lsb, rx_enable,
                    rx_cal, rx_divider_reset, training_pattern, reference_code, calibration_code,
                    threshold_magnitude,
                    threshold_sign, trim_magnitude, trim_sign, weight_code, even_coarse, odd_coarse, even_fine,
                    odd_fine};

  function automatic int unknown_bits(input logic [BITS-1:0] value);
    int count;
    count = 0;
    for (int i = 0; i < BITS; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  initial begin
    int unknown, unknown_read;
    #1;
    rst_n = 1'b0;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    unknown = unknown_bits(outputs);

    // every register address
    unknown_read = 0;
    for (int where = 0; where < 1024; where++) begin
      reg_address = 10'(where);
      #1;
      for (int i = 0; i < 32; i++)
        if ($isunknown(reg_read_data[i]))
          unknown_read++;
    end

    $display("output bits checked = %0d", BITS);
    $display("unknown output bits = %0d", unknown);
    $display("unknown register read bits = %0d", unknown_read);
    $display("reset_unknown_outputs = %0d", unknown + unknown_read);
    $display("bench done: checks = 2 failures = %0d", (unknown != 0) + (unknown_read != 0));
    $finish;
  end

endmodule

`default_nettype wire
