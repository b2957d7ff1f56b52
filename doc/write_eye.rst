Write eye
=========

The write path sends PRBS7 from the transistor transmitter through the channel into the 48 ohm DRAM
load. There is no transmit equaliser, so the lane decides the far-end pad as a DRAM receiver with a
one-tap DFE would: it samples once a UI and slices against three references, each moved by the first
tap times the level decided before. All figures on this page are from the schematic (every block in
transistors, pre-layout, estimated wire loads).

Training of the bench receiver
------------------------------

The receiver trains on the PRBS7 burst at the end of the lane's pulse run (``escarp.lane.pulse_levels``,
128 symbols after the first 8), as a DRAM trains its DFE on a known pattern. The lone level-1 pulse in
front of the burst only gives the coarse instant, its main cursor. From there the receiver tries every
offset from -50 to +50 ps in 1 ps steps. At each offset it fits the first tap and the mean of each
level by least squares, places each reference midway between the neighbouring levels once the tap is
taken out, and takes the smallest of the three eyes. It then samples at the centre of the run of
offsets whose smallest eye is at least half the best one, as a DRAM centres its phase between the
edges of the eye. A one-tap DFE takes out the tail of the symbol before but not the rise of the next
one, so the eye reaches further on the early side and the trained instant sits a few ps early of the
tallest point.

The first receiver took h0 and h1 from the lone pulse and trained only its references. Its tap was
about a quarter low (13.3 mV at tt and 11.7 mV at ss, against 18.4 and 16.5 mV fitted on the burst
with the same circuits), and at ss it made 3 errors in 256 symbols.

Breakdown at ss against tt
--------------------------

The table below is printed by ``python3 -m escarp.write_eye --corner tt --corner ss``. For each corner
the script runs the lane's write path alone (``escarp.lane.write_path`` with the lane's patterns, both
aggressors, the corner header and ``escarp.lane.control``, the way ``escarp.lane.run`` builds it but
without the read path), the same with rx_term and rx_preamp taken off the pad, and
``benches/driver.sp``. The write run decides the 256 compared symbols with the lane's own code
(``escarp.dram.write_figures``). The fit is a least-squares model of those 256 samples: a mean for each
level, the pre-cursor and post-cursors 1 to 5, a step for each driver segment that switches at the
symbol's own edge and at the next one, and ten cursors of each aggressor. Note that the lane's
aggressors carry the victim's own PRBS7 moved by 12 and 23 symbols, so their cursors also take up the
victim's long tail. A part "one side" is half its range over these samples, the most it can close an
eye from above or from below. Predriver gaps are taken between the 50 % crossings of the two gate
nodes of one segment (negative when the second gate switches first).

+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Part                                                                 | tt          | ss          | Run                                     |
+======================================================================+=============+=============+=========================================+
| Settled level step at the pad (mV)                                   | 117.1       | 99.7        | driver bench                            |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Source impedance, level 0 (ohm)                                      | 47.6        | 58.7        | driver bench                            |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Pad edge, 20-80 %, rise and fall (ps)                                | 8.2 / 8.4   | 10.0 / 10.5 | driver bench                            |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Predriver gap, pull-down off to pull-up on (ps)                      | -0.1 / 0.0  | 1.5 / 1.7   | write run, MSB and LSB                  |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Predriver gap, pull-up off to pull-down on (ps)                      | -5.3 / -5.2 | -6.1 / -6.3 | write run, MSB and LSB                  |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Serialiser falling edge after rising edge (ps)                       | 1.7 / 1.0   | 4.6 / 3.5   | write run, MSB and LSB                  |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Serialiser slot widths, largest less smallest (ps)                   | 1.8 / 3.4   | 2.8 / 4.7   | write run, MSB and LSB                  |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Level step at the sampling instant (h0) (mV)                         | 75.6        | 64.4        | write run, training                     |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| First post-cursor (h1) (mV)                                          | 18.6        | 15.9        | write run, training                     |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Residual ISI, h-1 and h2 to h5, one side (mV)                        | 23.2        | 22.8        | write run, fit                          |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Step for each segment switching at the symbol's edge, next edge (mV) | 0.2 / 0.1   | 0.7 / 0.4   | write run, fit                          |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Transition-dependent part, one side (mV)                             | 0.5         | 1.7         | write run, fit                          |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Crosstalk, one side (mV)                                             | 7.3         | 7.7         | write run, fit                          |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Rest of the fit, rms (mV)                                            | 1.8         | 2.1         | write run, fit                          |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Smallest eye after the tap, training burst without aggressors (mV)   | 28.0        | 15.2        | write run, training                     |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Smallest eye after the tap, PRBS7 with aggressors (mV)               | 27.3        | 13.1        | write run                               |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Symbol errors                                                        | 0 of 256    | 0 of 256    | write run                               |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Level step at the sampling instant, no receiver on the pad (mV)      | 75.7        | 64.8        | write run without rx_term and rx_preamp |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+
| Smallest eye, no receiver on the pad (mV)                            | 28.3        | 14.0        | write run without rx_term and rx_preamp |
+----------------------------------------------------------------------+-------------+-------------+-----------------------------------------+

What the table shows
--------------------

The largest part at both corners is the residual ISI of the channel's skin-effect tail, about 24 mV
from each side, which one DFE tap can't reach. It hardly moves with the corner, because the channel
keeps its values at every corner. The level step does move. The driver's resistors grow with rfactor
against the fixed 48 ohm line and DRAM load, so at ss the source is 58.7 ohm and the settled step is
99.7 mV instead of 117.1 mV. At the sampling instant that leaves an h0 of 64.2 mV against 75.5 mV at
tt, while ISI and crosstalk close the eye by the same amount at both corners. The lost 11 mV of h0
therefore comes off the eye nearly whole, and it is the main reason why the ss eye is a third of the
tt eye.

The transition-dependent part is the offset that follows every switching segment, whatever the
direction. In the first lane it was 5.0 mV from each side at tt and 8.3 mV at ss, and it came from two
places. The serialiser's output fell later than it rose (12.3 ps at tt and 22.8 ps at ss), and in the
first predriver each segment's turn-off led its turn-on by 6.0 ps at tt and 9.5 ps at ss. While a
segment is undriven the far-end termination pulls the pad up, so rising pad edges came early and
falling ones late. A step from level 2 to level 1 also rose toward level 3 first, because the MSB
stream drives two predrivers and switched later than the LSB stream.

Crosstalk closes about 8 mV from each side at both corners. The serialiser's slot widths differ by
2 to 5 ps, and the disabled receiver on the pad costs about 1 mV of eye. Neither matters here.

Changes
-------

The predriver's NOR pull-down and NAND pull-up, which turn the segment off, are 6 fins instead of 10,
so that turn-off no longer leads turn-on. The LSB stream carries a second predriver input stage in
``tx_slice``, as the MSB stream does. ``benches/driver.sp`` now steps through all twelve level changes
at 250 ps a level and prints ``edge_spread_ps``, the spread of the times of ideal steps with the same
area. It fell from 3.6, 10.5 and 2.4 ps to 2.1, 2.8 and 2.9 ps at tt, ss and ff, with the LSB load in
the bench as in the slice. Each full-swing step now draws 71 to 80 fJ at tt instead of 57 to 62 fJ,
because the two devices of a segment now overlap by a few ps. The level-mismatch ratio stays 0.998,
0.997 and 0.998 at tt, ss and ff, and the disabled driver leaks 164 nA at ss and 15 nA at ff
(``benches/driver_off.sp``), as before.

The serialiser's output mux pull-ups are slvt instead of lvt, with the same gate load on the clocks
and data, and its output NMOS is a 3-fin slvt device. Its falling lag in the write run fell from 9.5
to 1.7 ps at tt and from 18.5 to 4.6 ps at ss, and the transition-dependent part from 3.1 to 0.5 mV
at tt and from 6.1 to 1.7 mV at ss (the table above, made with this serialiser).

An impedance code that brings each segment back to 144 ohm at ss was tried as a what-if run (the
series resistors scaled by hand) and is not in the design. It lifted h0 from 64 to 71 mV and the ss
eye from 9.7 to 11.9 mV with the serialiser before the change above.

Before and after
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Write path, 256 PRBS7 symbols
     - tt
     - ss
     - ff
     - Run
   * - Smallest eye after the tap, first lane
     - 23.5 mV
     - 2.2 mV
     - none
     - write run, first lane's circuits and receiver
   * - Errors, first lane
     - 0
     - 3
     - pulse run stopped
     - same
   * - h0 and h1, first lane
     - 73.5 and 13.3 mV
     - 62.3 and 11.7 mV
     - none
     - same, from the lone pulse
   * - Smallest eye after the tap, trained receiver only
     - 26.1 mV
     - 9.4 mV
     - none
     - write run, first lane's circuits
   * - Smallest eye after the tap, with the new predriver
     - 25.9 mV
     - 9.6 mV
     - 37.1 mV
     - write run, serialiser before its output balance
   * - Smallest eye after the tap, now
     - 27.3 mV
     - 13.1 mV
     - not rerun
     - write run
   * - Errors, now
     - 0
     - 0
     - 0
     - write run
   * - h0 and h1, now
     - 75.6 and 18.6 mV
     - 64.4 and 15.9 mV
     - 88.5 and 21.3 mV (before the serialiser's balance)
     - write run, trained on the burst

At ff the first lane's pulse run stopped with 'timestep too small' in the disabled rx_term. With the
present rx_term it runs to the end with steps of up to 5 ps, as the lane runs every corner. With steps
of up to 2 ps the ff eye is 40.6 mV, so about 3.5 mV of the ff figure is the solver's step. No run
proves an error rate: ngspice's devices are silent in a transient, and each run compares 256 symbols.
