Design review
=============

The slice plan was reviewed before design work began, by reading and hand calculation against the
specification and the locked limits. Each finding below was shown by a failing case. The plan was
then fixed, and the last column names the test or run that now covers each finding. Where that test
does not exist yet, the row says so and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The read-eye budget used the channel's pulse response at the pad with gain only. At ss a
       5 GHz preamp and a 19.5 ps summer pole lower h0 from 0.63 to 0.54 and raise h1 from 0.11 to
       0.17, and the smallest pad eye with an ideal first tap falls from 37 to 21 mV.
     - blocks the eye rows at ss
     - Budget on the cascade pulse response of channel, preamp and summer. Preamp at least 12 GHz into
       eight summers, summer tau at most 12 ps, preamp times summer gain at least 2.5.
     - ``model/budget.py`` at each corner, the ``rx_preamp`` and ``rx_summer`` benches, the eye rows
       at ss
   * - R2
     - Without an equaliser the far-end write eye is 4 to 12 mV at tt, and the upper threshold lies
       above the sampled mean of level 3.
     - blocks write_errors
     - The DRAM bench receiver decides with one DFE tap, with sampling instant, h0 and h1 from the
       write path's own pulse response at the corner, and a reference for each eye trained on a
       PRBS7 burst in that same run.
     - write rows of the lane; ``tests/test_dram.py`` decides a synthetic waveform with heavy ISI and
       trains references on compressed levels
   * - R3
     - The DFE loop budget left out the second latch output and the strobe duty error: 112 ps of
       loop leaves a 0.15 UI eye.
     - blocks eye_width at ss
     - Loop at most 90 ps at ss, slicer at most 40 ps, summer tau at most 12 ps.
     - ``benches/dfe_loop.sp`` at ss (56 ps, schematic), eye_width row
   * - R4
     - Nothing trained the sampling phase. Strobe-to-data skew of 10 ps and a 3 % duty error put the
       odd phase 17.5 ps late at ss, which costs 23 mV of pad eye.
     - blocks the eye rows at ss
     - A 5-bit delay trim of about 2 ps a step on each phase's clock, trained after the DFE.
     - ``benches/rx_strobe.sp`` (step and range). The training itself belongs to the logic, which is
       not built yet; until then the lane uses trims from the bench search at tt.
   * - R5
     - Crosstalk was budgeted at 8 mV while the channel allowed a 10 mV peak on both sides of the eye.
     - costs margin
     - Crosstalk taken at the sampling instant from the aggressors' pulse responses at the victim
       pad, on both sides of the eye.
     - ``benches/channel_pulse.sp`` (xtalk_peak), ``model/budget.py``; both aggressors switch in the
       lane
   * - R6
     - A segment transistor of 30 % of 144 ohm gives RLM 0.77 at ss.
     - blocks driver_rlm
     - Transistor at most 15 % at tt, pull-down sized at ss for level 2 and pull-up for level 1.
     - driver_rlm row at every corner
   * - R7
     - The energy was divided by the bits of both paths, which halves it, and a strobe terminated to
       VDDQ adds 5.1 mW.
     - hides a miss of the energy row
     - Divide by two bits times the symbols of one path. The strobe termination is centre-tapped on
       a capacitor.
     - ``tests/test_energy.py``, energy row
   * - R8
     - Threshold placement had no budget: error-slicer offset, 4 mV reference steps and one-sided
       level compression add up to 37 mV against a 28 mV half-eye.
     - blocks read_errors near the eye limit
     - Trim the error slicer, measure the four levels, place each threshold midway between its own
       levels in steps of at most 1 mV at the pad.
     - The lane prints each data slicer's decision margin. The level measurement is the logic's and
       is not built yet; the lane's thresholds come from the bench search at tt.
   * - R9
     - The corner factors applied to the channel give 8.4 to 9.3 dB at ss.
     - blocks the eye and PRBS rows at ss or ff
     - rfactor and cfactor scale only the slice's own resistors and capacitors.
     - ``tests/test_channel.py`` checks that the generated channel holds no corner factor and has
       7.0 dB at 4 GHz
   * - R10
     - A model with static gains trains the data level 15 % high and the DFE weights 26 % low.
     - blocks read_errors and model_agreement
     - The model's read path uses the transistor pulse response at each summer output.
     - Not built yet (the model is pending).
   * - R11
     - The offset bench had no preamp, so the trim range shrinks to 3.1 sigma of the product.
     - costs calibration yield and CI time
     - rx_vref and rx_preamp with its calibration short head the offset bench, range at least
       4.5 sigma, one transient a seed.
     - Not built yet (the offset bench is pending). ``rx_preamp`` has its calibration short.
   * - R12
     - The CPU table left out the build and the fault phase, so CI takes 28 to 38 minutes.
     - misses the 30-minute aim
     - Circuit faults aim at short benches, never at a lane row.
     - CI duration recorded in the README at each landing. No fault is built yet.

Second review
-------------

A second reading of the plan found four more cases. Nothing was simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Dividers released a clock edge apart start 250 ps apart. A shifted PRBS7 still locks the
       checker, so wake is reported while user data is framed two symbols off.
     - scrambles a byte after wake
     - A word-alignment step with a known marker word across all eight slices, repeated at wake, and
       wake ends only when delivered words equal sent words in every slice.
     - Not built yet (logic and model are pending; the rule is in their pending row).
       ``benches/rx_clkdiv.sp`` shows the divider's fixed start count for two release phases.
   * - S2
     - The driver had no output enable, so during a read it would add 48 ohm in parallel with the
       termination and cut the level spacing from 111 to 74 mV.
     - blocks the read rows on a real pin
     - ``tx_predrv`` has an output enable that turns both segment transistors off. In the lane the
       read pad carries the disabled driver and the write pad the disabled receiver.
     - ``benches/driver_off.sp`` (off current), the lane
   * - S3
     - Offsets are trimmed at zero threshold only, so the gain error between the error summer's DAC
       and a data summer's DAC (about 9 mV sigma at an outer threshold at ss) is neither trimmed
       nor measured.
     - can exceed the slicer offset row at outer thresholds
     - Calibrate each threshold DAC at its outer operating codes too, with a known input difference,
       and report the offset row at those codes with mismatch in every DAC.
     - Not built yet (the offset bench is pending, with this rule in its row).
   * - S4
     - 127 symbols show each receiver phase only half of the PRBS7 positions, so an eye of 38 mV can
       be reported as 42 mV.
     - hides a miss of the eye rows
     - Compare and measure over at least 254 consecutive symbols after warm-up.
     - The lane compares 256 write symbols and at least 254 read symbols after warm-up, and measures
       each eye over 128 symbols of its own phase, so each phase sees all 127 pattern positions.
