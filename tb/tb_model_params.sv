// Unit bench of the model's parameter reader and block equations: loads +params=FILE and prints each
// equation at known inputs, for the test to compare with its own reading of the file
`timescale 1ps/1fs
`default_nettype none

module tb_model_params;

  import model_pkg::*;

  initial begin
    string path;
    int count;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
    count = load(path);
    $display("load = %0d", count);
    if (count < 0) $fatal(1, "parameters unreadable");
    $display("pulse_392 = %.6f", pulse(392.0));
    $display("pulse_before = %.6f", pulse(pulse_start_ps - 1.0));
    $display("crosstalk_332 = %.6f", crosstalk(332.0));
    $display("crosstalk_before = %.6f", crosstalk(-1.0));
    $display("reference_200 = %.6f", reference_mv(8'd200));
    $display("threshold_plus_32 = %.6f", threshold_mv(1'b0, 8'd32, 0.0));
    $display("threshold_minus_255 = %.6f", threshold_mv(1'b1, 8'd255, 0.0));
    $display("threshold_gain_error = %.6f", threshold_mv(1'b0, 8'd32, 0.1));
    $display("trim_minus_5 = %.6f", trim_mv(1'b1, 4'd5));
    $display("strobe_odd_3_7 = %.6f", strobe_delay_ps(1, 3, 5'd7));
    $display("strobe_even_slice = %.6f", strobe_slice_ps[0]);
    $display("strobe_odd_slice = %.6f", strobe_slice_ps[1]);
    $display("aperture = %.6f", aperture_ps);
    $display("dfe_settled_early = %.6f", dfe_settled(dfe_start_ps - 1.0));
    $display("dfe_settled_tau = %.6f", dfe_settled(dfe_start_ps + summer_tau_ps));
    $finish;
  end

endmodule

`default_nettype wire
