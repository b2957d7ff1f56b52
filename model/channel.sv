// Read channel of each slice: the far end's symbols through channel, termination, preamp and summer,
// as the sum of each symbol's one-level pulse response at the sampling instant, and the two
// aggressors' symbols on either side of it, each through its one-level crosstalk pulse. The pulses
// are taken back through the summer's DC transfer, so the sum is the pad voltage whose settled summer
// output is the summer's output then; each slicer applies the compression at its own codes.
`timescale 1ps/1fs
`default_nettype none

package channel_pkg;

  import model_pkg::*;

  localparam int HISTORY = 32;

  class Channel;
    real launched_ps [HISTORY];
    int level [HISTORY];
    int aggressors [HISTORY];     // the sum of both aggressors' levels, sent with the victim's symbol
    int count;
    real last_time_ps, last_value_mv;

    function new();
      count = 0;
      last_time_ps = -1.0;
      foreach (launched_ps[k]) begin
        launched_ps[k] = -1.0e9;
        level[k] = 0;
        aggressors[k] = 0;
      end
    endfunction

    // a symbol leaves the far end's source at time_ps, with a symbol on each aggressor
    function void launch(input int symbol_level, input int first, input int second, input real time_ps);
      assert (symbol_level >= 0 && symbol_level <= 3) else $error("channel: level %0d", symbol_level);
      assert (first >= 0 && first <= 3 && second >= 0 && second <= 3)
        else $error("channel: aggressor levels %0d %0d", first, second);
      assert (count == 0 || time_ps > launched_ps[(count - 1) % HISTORY])
        else $error("channel: symbol %0d leaves before the one ahead of it", count);
      launched_ps[count % HISTORY] = time_ps;
      level[count % HISTORY] = symbol_level;
      aggressors[count % HISTORY] = first + second;
      count++;
      last_time_ps = -1.0;
    endfunction

    // pad-referred summer input at time_ps: level 0 plus every symbol's level times its pulse and the
    // aggressors' levels times the crosstalk; the four summers of a phase sample at the same instant,
    // so the last value is kept
    function real value_mv(input real time_ps);
      real value;
      if (time_ps == last_time_ps)
        return last_value_mv;
      value = level_mv[0];
      for (int k = 0; k < HISTORY; k++) begin
        if (level[k] != 0)
          value += real'(level[k]) * pulse(time_ps - launched_ps[k]);
        if (aggressors[k] != 0)
          value += real'(aggressors[k]) * crosstalk(time_ps - launched_ps[k]);
      end
      last_time_ps = time_ps;
      last_value_mv = value;
      return value;
    endfunction
  endclass

  Channel lanes [SLICES];

  function automatic void build();
    foreach (lanes[i])
      lanes[i] = new();
  endfunction

endpackage

`default_nettype wire
