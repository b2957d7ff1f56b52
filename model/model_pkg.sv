// Parameters of the byte model, read from the file that escarp/params.py writes, and the block
// equations that use them; voltages in mV referred to the pad, times in ps
`timescale 1ps/1fs
`default_nettype none

package model_pkg;

  localparam int SLICES = 8;
  localparam int SUMMERS = 8;
  localparam real UI_PS = 125.0;

  // block figures at the corner
  real vddq;
  real level_mv [4];
  real gain;                  // summer output over pad between levels 1 and 2, for the budget; unused here
  real pad_delay_ps, strobe_pad_delay_ps;
  real pulse_start_ps, pulse_step_ps;
  localparam int PULSE_POINTS = 1024;
  real pulse_mv [PULSE_POINTS];
  int pulse_points;
  // one aggressor's one-level crosstalk pulse at the victim, on the pulse grid from its source edge
  real crosstalk_mv [PULSE_POINTS];
  int crosstalk_points;
  real vref_min_mv, vref_step_mv;
  real threshold_step_mv, threshold_full_mv;
  real trim_step_mv;
  real dfe_step_mv, dfe_start_ps, summer_tau_ps;
  real offset_sigma_mv;
  real slicer_delay_ps;
  real strobe_low_ps [2][11];
  real strobe_high_ps [2][11];
  real strobe_shape [2][32];
  // each phase's pad-to-clock delay in the slice, with its clock loads and the strobe's own edges,
  // less the strobe bench's at the same code: the strobe receiver adds it to every code's delay in
  // the bench's table (strobe_delay_ps)
  real strobe_slice_ps [2];
  // the slicer decides on its input this long after its clock crosses vdd/2, where the eye is taken
  real aperture_ps;
  real wake_ps, divider_delay_ps, divider_start;
  real driver_level_mv [4];
  real noise_mv, jitter_ps, threshold_gain_sigma;

  // state of the case: mismatch and skews
  real offset_mv [SLICES][SUMMERS];
  real threshold_gain [SLICES][SUMMERS];
  real lane_skew_ps [SLICES];
  real divider_skew_ps [SLICES];
  real strobe_skew_ps;

  // smallest distance of each slicer's samples from its threshold while watched
  bit watching = 1'b0;
  real smallest_mv [SLICES][SUMMERS];
  // least distance of the samples above and below each threshold, whose sum is the eye height there
  real above_mv [SLICES][SUMMERS], below_mv [SLICES][SUMMERS];
  // while the eye is watched, the least distances above and below each threshold, and each data
  // slicer's samples of one slice written to a file: summer, time, input, threshold, the DFE's level
  // and the side of the threshold, for the eye at the summer output at the slicer's codes
  bit eye_watching = 1'b0;
  // samples taken into each slicer's eye since the eye watch began; the eye holds the first
  // EYE_SAMPLES of them, as the lane's holds 128 symbols of each phase
  localparam int EYE_SAMPLES = 128;
  int eye_count [SLICES][SUMMERS];
  int dump_slice = -1;
  int sample_file = 0;

  // random numbers, xorshift from a fixed seed
  longint unsigned random_state = 64'h2545_f491_4f6c_dd1d;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic void seed(input longint unsigned value);
    random_state = (value == 0) ? 64'h2545_f491_4f6c_dd1d : value;
  endfunction

  // parameter file: name index value, '#' to the end of a line
  localparam int NAMES = 35;
  string required [NAMES] = '{
    "vddq", "level_mv", "gain", "pad_delay_ps", "strobe_pad_delay_ps", "pulse_start_ps", "pulse_step_ps",
    "pulse_mv", "crosstalk_mv", "vref_min_mv",
    "vref_step_mv", "threshold_step_mv", "threshold_full_mv", "trim_step_mv", "dfe_step_mv", "dfe_start_ps",
    "summer_tau_ps", "offset_sigma_mv", "slicer_delay_ps", "strobe_even_low_ps", "strobe_even_high_ps",
    "strobe_even_shape", "strobe_odd_low_ps", "strobe_odd_high_ps", "strobe_odd_shape", "strobe_even_slice_ps",
    "strobe_odd_slice_ps", "aperture_ps", "wake_ps",
    "divider_delay_ps", "divider_start", "driver_level_mv", "noise_mv", "jitter_ps", "threshold_gain_sigma"};

  // a whole number, or a real number with its digits, sign, point and exponent only
  function automatic bit is_number(input string text, input bit whole);
    bit digit;
    byte character;
    digit = 1'b0;
    if (text.len() == 0)
      return 1'b0;
    for (int k = 0; k < text.len(); k++) begin
      character = text[k];
      if (character >= 8'h30 && character <= 8'h39)
        digit = 1'b1;
      else if (whole || !(character == 8'h2b || character == 8'h2d || character == 8'h2e || character == 8'h65
                          || character == 8'h45))
        return 1'b0;
    end
    return digit;
  endfunction

  function automatic int load(input string path);
    int file, count, index, found;
    int seen [string];
    string line, name, index_text, value_text, rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model: no parameter file %s", path);
      return -1;
    end
    count = 0;
    pulse_points = 0;
    crosstalk_points = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      found = $sscanf(line, "%s %s %s", name, index_text, value_text);
      if (found == 3 && $sscanf(line, "%s %s %s %s", name, index_text, value_text, rest) == 4)
        found = 4;
      if (found != 3 || !is_number(index_text, 1'b1) || !is_number(value_text, 1'b0)) begin
        $display("model: garbled parameter line %s", line);
        return -1;
      end
      index = index_text.atoi();
      value = value_text.atoreal();
      count++;
      if (seen.exists(name))
        seen[name] = seen[name] + 1;
      else
        seen[name] = 1;
      case (name)
        "vddq": vddq = value;
        "level_mv": level_mv[index] = value;
        "gain": gain = value;
        "pad_delay_ps": pad_delay_ps = value;
        "strobe_pad_delay_ps": strobe_pad_delay_ps = value;
        "pulse_start_ps": pulse_start_ps = value;
        "pulse_step_ps": pulse_step_ps = value;
        "pulse_mv": begin
          if (index != pulse_points || index >= PULSE_POINTS) begin
            $display("model: pulse_mv %0d out of order or past %0d points", index, PULSE_POINTS);
            return -1;
          end
          pulse_mv[index] = value;
          pulse_points++;
        end
        "crosstalk_mv": begin
          if (index != crosstalk_points || index >= PULSE_POINTS) begin
            $display("model: crosstalk_mv %0d out of order or past %0d points", index, PULSE_POINTS);
            return -1;
          end
          crosstalk_mv[index] = value;
          crosstalk_points++;
        end
        "vref_min_mv": vref_min_mv = value;
        "vref_step_mv": vref_step_mv = value;
        "threshold_step_mv": threshold_step_mv = value;
        "threshold_full_mv": threshold_full_mv = value;
        "trim_step_mv": trim_step_mv = value;
        "dfe_step_mv": dfe_step_mv = value;
        "dfe_start_ps": dfe_start_ps = value;
        "summer_tau_ps": summer_tau_ps = value;
        "offset_sigma_mv": offset_sigma_mv = value;
        "slicer_delay_ps": slicer_delay_ps = value;
        "strobe_even_low_ps": strobe_low_ps[0][index] = value;
        "strobe_even_high_ps": strobe_high_ps[0][index] = value;
        "strobe_even_shape": strobe_shape[0][index] = value;
        "strobe_odd_low_ps": strobe_low_ps[1][index] = value;
        "strobe_odd_high_ps": strobe_high_ps[1][index] = value;
        "strobe_odd_shape": strobe_shape[1][index] = value;
        "strobe_even_slice_ps": strobe_slice_ps[0] = value;
        "strobe_odd_slice_ps": strobe_slice_ps[1] = value;
        "aperture_ps": aperture_ps = value;
        "wake_ps": wake_ps = value;
        "divider_delay_ps": divider_delay_ps = value;
        "divider_start": divider_start = value;
        "driver_level_mv": driver_level_mv[index] = value;
        "noise_mv": noise_mv = value;
        "jitter_ps": jitter_ps = value;
        "threshold_gain_sigma": threshold_gain_sigma = value;
        default: begin
          $display("model: unknown parameter %s", name);
          return -1;
        end
      endcase
    end
    $fclose(file);
    foreach (required[k])
      if (!seen.exists(required[k])) begin
        $display("model: %s gives no %s", path, required[k]);
        return -1;
      end
    if (seen["level_mv"] != 4 || seen["driver_level_mv"] != 4 || seen["strobe_even_low_ps"] != 11
        || seen["strobe_even_high_ps"] != 11 || seen["strobe_odd_low_ps"] != 11 || seen["strobe_odd_high_ps"] != 11
        || seen["strobe_even_shape"] != 32 || seen["strobe_odd_shape"] != 32 || pulse_points < 100
        || crosstalk_points < 100) begin
      $display("model: %s lacks some levels, strobe codes, pulse or crosstalk points", path);
      return -1;
    end

    // the sampling delay grows with its code, and the levels with their index
    for (int phase = 0; phase < 2; phase++) begin
      for (int coarse = 0; coarse <= 10; coarse++) begin
        assert (strobe_high_ps[phase][coarse] > strobe_low_ps[phase][coarse])
          else $error("model: phase %0d coarse %0d spans no delay", phase, coarse);
        if (coarse > 0)
          assert (strobe_low_ps[phase][coarse] > strobe_low_ps[phase][coarse - 1])
            else $error("model: phase %0d coarse %0d is not later than the one below", phase, coarse);
      end
      for (int fine = 1; fine < 32; fine++)
        assert (strobe_shape[phase][fine] >= strobe_shape[phase][fine - 1] - 0.02)
          else $error("model: phase %0d fine code %0d steps back", phase, fine);
    end
    // the slicer decides within its own delay of its clock, and each phase's delay in the slice stays
    // within a few steps of the bench's
    assert (aperture_ps >= 0.0 && aperture_ps < slicer_delay_ps)
      else $error("model: slicer aperture of %.1f ps outside 0 to its delay of %.1f ps", aperture_ps, slicer_delay_ps);
    for (int phase = 0; phase < 2; phase++)
      assert (strobe_slice_ps[phase] > -30.0 && strobe_slice_ps[phase] < 30.0)
        else $error("model: phase %0d delay in the slice %.1f ps from the bench's", phase, strobe_slice_ps[phase]);
    // the DFE loop holds the slicer's own decision
    assert (dfe_start_ps + 2.3 * summer_tau_ps > slicer_delay_ps)
      else $error("model: DFE loop of %.1f ps is shorter than the slicer's %.1f ps", dfe_start_ps + 2.3 * summer_tau_ps,
                  slicer_delay_ps);
    for (int level = 1; level < 4; level++)
      assert (level_mv[level] > level_mv[level - 1] && driver_level_mv[level] > driver_level_mv[level - 1])
        else $error("model: level %0d is not above level %0d", level, level - 1);
    return count;
  endfunction

  // block equations

  // one-level pulse response at tau after its source edge, linear between grid points
  function automatic real pulse(input real tau_ps);
    real position;
    int index;
    position = (tau_ps - pulse_start_ps) / pulse_step_ps;
    if (position < 0.0 || position >= real'(pulse_points - 1))
      return 0.0;
    index = int'($floor(position));
    return pulse_mv[index] + (position - real'(index)) * (pulse_mv[index + 1] - pulse_mv[index]);
  endfunction

  // one aggressor's crosstalk at tau after its source edge, on the same grid from the edge
  function automatic real crosstalk(input real tau_ps);
    real position;
    int index;
    position = tau_ps / pulse_step_ps;
    if (position < 0.0 || position >= real'(crosstalk_points - 1))
      return 0.0;
    index = int'($floor(position));
    return crosstalk_mv[index] + (position - real'(index)) * (crosstalk_mv[index + 1] - crosstalk_mv[index]);
  endfunction

  // reference ladder
  function automatic real reference_mv(input logic [7:0] code);
    return vref_min_mv + real'(code) * vref_step_mv;
  endfunction

  // threshold DAC, a step at code zero and the full scale at 255, compressing in between; a low
  // sign moves the threshold up
  function automatic real threshold_mv(input logic sign, input logic [7:0] magnitude, input real gain_error);
    real curve, value;
    curve = (threshold_full_mv - threshold_step_mv * 255.0) / (255.0 * 255.0);
    value = (threshold_step_mv * real'(magnitude) + curve * real'(magnitude) * real'(magnitude)) * (1.0 + gain_error);
    return sign ? -value : value;
  endfunction

  // trim DAC, a low sign moves the threshold up
  function automatic real trim_mv(input logic sign, input logic [3:0] magnitude);
    return sign ? -trim_step_mv * real'(magnitude) : trim_step_mv * real'(magnitude);
  endfunction

  // share of a DFE change settled a time after the other phase's clock edge
  function automatic real dfe_settled(input real since_ps);
    if (since_ps <= dfe_start_ps)
      return 0.0;
    return 1.0 - $exp(-(since_ps - dfe_start_ps) / summer_tau_ps);
  endfunction

  // sampling delay from the strobe's pad crossing to a phase's clock edge
  function automatic real strobe_delay_ps(input int phase, input int coarse, input logic [4:0] fine);
    return strobe_low_ps[phase][coarse]
           + strobe_shape[phase][fine] * (strobe_high_ps[phase][coarse] - strobe_low_ps[phase][coarse]);
  endfunction

endpackage

`default_nettype wire
