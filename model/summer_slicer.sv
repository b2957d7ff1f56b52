// One summer and its StrongARM slicer. The slicer decides the sign of the summer input as it stands
// the slicer's aperture after its clock edge: the pad (or, with the calibration short, the
// calibration reference) less the reference, threshold DAC, trim DAC, DFE shift and offset, plus
// random noise. The DFE shift is the weight times the other phase's last level from the centre,
// settled since that phase's edge, and the older level before.
`timescale 1ps/1fs
`default_nettype none

module summer_slicer #(
  parameter int SLICE = 0,
  parameter int SUMMER = 0
) (
  input  logic sample,
  input  logic cal,
  input  logic [7:0] reference_code,
  input  logic [7:0] calibration_code,
  input  logic [7:0] threshold_magnitude,
  input  logic threshold_sign,
  input  logic [3:0] trim_magnitude,
  input  logic trim_sign,
  input  logic [4:0] weight,
  input  int previous_level,
  input  int older_level,
  input  real previous_edge_ps,
  output logic decision
);

  import model_pkg::*;
  import channel_pkg::*;

  function automatic real distance(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  initial decision = 1'b0;

  // the threshold at time_ps: reference, DACs, offset and the DFE's shift settled since the other
  // phase's edge
  function automatic real threshold_at(input real time_ps);
    automatic real settled = dfe_settled(time_ps - previous_edge_ps);
    automatic real feedback = real'(weight) * dfe_step_mv
                              * ((real'(previous_level) - 1.5) * settled + (real'(older_level) - 1.5) * (1.0 - settled));
    return reference_mv(reference_code) + threshold_mv(threshold_sign, threshold_magnitude, threshold_gain[SLICE][SUMMER])
           + trim_mv(trim_sign, trim_magnitude) + feedback + offset_mv[SLICE][SUMMER];
  endfunction

  // The slicer decides on its input aperture_ps after its clock edge; the eye is taken at the edge,
  // where the lane takes it.
  always @(sample) begin
    automatic real now = $realtime;
    automatic real instant = now + aperture_ps;
    automatic real input_mv = cal ? reference_mv(calibration_code) : lanes[SLICE].value_mv(instant);
    automatic real threshold = threshold_at(instant);
    assert (!$isunknown({reference_code, calibration_code, threshold_magnitude, threshold_sign, trim_magnitude, trim_sign, weight}))
      else $error("slice %0d summer %0d has an unknown code", SLICE, SUMMER);
    // the DFE must have settled by the decision once the phases sit a UI apart
    assert (cal || weight == 0 || now - previous_edge_ps < UI_PS / 2.0 || dfe_settled(instant - previous_edge_ps) > 0.95)
      else $error("slice %0d summer %0d samples %.1f ps after the other phase, DFE %.0f %% settled", SLICE, SUMMER,
                  instant - previous_edge_ps, 100.0 * dfe_settled(instant - previous_edge_ps));
    if (watching && smallest_mv[SLICE][SUMMER] > distance(input_mv - threshold))
      smallest_mv[SLICE][SUMMER] = distance(input_mv - threshold);
    if (eye_watching && eye_count[SLICE][SUMMER] < EYE_SAMPLES && !cal) begin
      automatic real eye_input = lanes[SLICE].value_mv(now);
      automatic real eye_threshold = threshold_at(now);
      eye_count[SLICE][SUMMER]++;
      if (eye_input >= eye_threshold && above_mv[SLICE][SUMMER] > eye_input - eye_threshold)
        above_mv[SLICE][SUMMER] = eye_input - eye_threshold;
      if (eye_input < eye_threshold && below_mv[SLICE][SUMMER] > eye_threshold - eye_input)
        below_mv[SLICE][SUMMER] = eye_threshold - eye_input;
      if (SLICE == dump_slice && SUMMER % 4 != 3 && sample_file != 0)
        $fdisplay(sample_file, "sample %0d %.3f %.4f %.4f %0d %0d", SUMMER, now, eye_input, eye_threshold,
                  previous_level, eye_input >= eye_threshold);
    end
    decision <= (input_mv - threshold + noise_mv * gaussian()) > 0.0;
  end

endmodule

`default_nettype wire
