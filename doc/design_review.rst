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
     - ``benches/rx_strobe.sp`` (step and range); ``rtl/strobe_train.sv`` trains both phases
       (``tb/tb_strobe_train.sv``, and the logic bench's case with the strobe half a UI off, model).
       The lane bench trains the delay codes on the model at each corner before its transistor
       deck.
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
     - The lane prints each data slicer's decision margin. ``rtl/lms.sv`` measures the levels and
       places the thresholds (``tb/tb_lms.sv``, the logic bench at tt and ss parameters, model); the
       lane takes the thresholds trained on the model at its corner. Each DAC is calibrated at its
       operating code against a known input difference, so a data DAC at 64 is half an error DAC at
       128 at the pad, as the LMS loop takes it (S3). The least margin share is 0.306, 0.275 and
       0.328 of the eye at tt, ss and ff (CI of fa28b8d, schematic lane), against 0.40
       (``signoff/pending``).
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
     - ``model/summer_slicer.sv`` takes the pulse response at each summer output as a function of
       sampling time from ``escarp/params.py``; the logic bench trains on it, and the model bench
       and the lane run it at every corner. The slicer decides at its aperture after the clock
       (``model/summer_slicer.sv``), and each strobe code carries the slice's own delay from a strobe
       deck with the slice's clock loads (``escarp/params.py``): the model's eye on its own trained
       codes is 15.5, 0.7 and 0.4 % from the lane's at tt, ss and ff (CI of fa28b8d), which meets
       the model_agreement row's 20 % at ss.
   * - R11
     - The offset bench had no preamp, so the trim range shrinks to 3.1 sigma of the product.
     - costs calibration yield and CI time
     - rx_vref and rx_preamp with its calibration short head the offset bench, range at least
       4.5 sigma, one transient a seed.
     - The offset bench (``python3 -m escarp.offset``, a sign-off bench) has rx_vref, rx_preamp with
       its calibration short and the calibration reference, the eight summers and slicers, 8 seeds
       and offset_cal's own search, a transient a pass. Its trim range is 6.58, 5.10 and 5.51 sigma
       at tt, ss and ff (CI of fa28b8d, schematic). The slicer_offset row and the bench's CPU time, a
       transient a pass instead of one a seed and 58 to 70 minutes a corner against 8, stand in
       ``signoff/pending``.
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
     - ``rtl/word_align.sv`` aligns the words on a marker frame (``tb/tb_word_align.sv`` with
       slices skewed both ways, and the byte bench). The step at wake is pending with the idle state.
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
     - A calibration reference drives every preamp's short, and ``rtl/escarp_byte.sv`` runs the
       outer passes at each summer's operating codes (+-64 for the low and high data summers,
       +-128 for the error summers) with each preamp's own reference D or 2D steps from it
       (``tb/tb_offset_cal.sv``, ``tb/tb_byte.sv``). The offset bench (schematic) measures every
       summer at its operating codes with mismatch in every DAC; the row is still missed and stands
       in ``signoff/pending``.
   * - S4
     - 127 symbols show each receiver phase only half of the PRBS7 positions, so an eye of 38 mV can
       be reported as 42 mV.
     - hides a miss of the eye rows
     - Compare and measure over at least 254 consecutive symbols after warm-up.
     - The lane compares 256 write symbols and at least 254 read symbols after warm-up, and measures
       each eye over 128 symbols of its own phase, so each phase sees all 127 pattern positions.

Review of the first lane
------------------------

The first lane was reviewed after it closed at tt, by reading its netlists and lane deck, by rerunning
CI in a clean clone and by short block benches at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The strobe path was padded by a UI with open-loop gates and RC sections. Pad to slicer clock
       was 143 ps at tt, 191 ps at ss and 108 ps at ff against 20 to 24 ps for the data, so the
       5-bit trim could not centre the eye at ss (135 read errors in 276 symbols).
     - blocks the read and eye rows at ss and ff
     - Each phase's sampling delay covers at least 210 ps at every corner in steps of at most 2 ps,
       and training centres each phase modulo one UI. No open-loop padding.
     - ``benches/rx_strobe.sp`` prints each phase's range: 277.7, 353.4 and 238.2 ps at tt, ss and ff
       (schematic), and ``doc/crossed_corners.rst`` the crossings. The read and eye rows at ss and ff
       wait for codes that the logic trains, and stand in ``signoff/pending``.
   * - R14
     - Trim legs were PMOS gates with source and drain on the code bit, so the code line carried
       channel charge on every edge, hidden by one ideal source for every code.
     - blocks a monotonic scan, ideal source in the clock path
     - Code-gated legs. Every bench and the lane drive each code port through its own register-like
       output.
     - ``rx_strobe``'s legs are an NMOS switch gated by the code bit in front of a PMOS capacitor. The
       lane holds every code and enable port through its own 5 kohm register output
       (``tests/test_lane.py``), and the benches drive codes through resistors. ``benches/rx_strobe.sp``
       prints the code-line ripple (72 to 156 mV peak to peak, gate charge only).
   * - R15
     - At ff the write-path pulse run stopped with 'timestep too small' while the disabled 1920-fin
       lvt termination switch's off current jittered.
     - blocks every ff row
     - rvt switch, Rterm retuned to 48 ohm, a stronger enable driver.
     - ``benches/rx_term.sp`` (one 2400-fin rvt switch, 7 % of 48 ohm at tt, enable kick 0.04 V at ff),
       and the ff lane, which runs with the same 5 ps step as tt.
   * - R16
     - At ss the write path had a 2.2 mV far-end eye after the first tap and 3 errors in 256 symbols.
       The bench receiver's tap from one small pulse was a quarter low, and the samples carried a
       transition-dependent part.
     - blocks write_errors at ss
     - The bench receiver trains its tap and references on the PRBS burst. The write eye at ss is
       broken down against tt and the transmitter fixed by its causes. No transmit equaliser.
     - ``escarp/dram.py`` with ``tests/test_dram.py``, the breakdown in ``doc/write_eye.rst``, and the
       write rows of the lane at tt, ss and ff.
   * - R17
     - The DFE loop bench left the latch outputs unloaded. Loaded as in the slice the loop was
       60.7 ps at ss, not 56 ps.
     - overstates margin
     - The bench loads q and qb as the slice does.
     - ``benches/dfe_loop.sp`` with q and qb loaded as in ``rx_slice``: 60.8 ps at ss (schematic).
   * - R18
     - With ck90 low and ck270 high both clock devices of a serialiser's clocked inverter were off,
       so its output floated and a tt lane on another pattern stopped in the solver.
     - stops the lane on some patterns
     - Every storage node of the serialiser is driven or kept in every clock state.
     - ``tx_ser4``'s latches are pass gates into kept storage nodes. ``benches/tx_ser.sp`` runs all 16
       words on each stream at every corner, and the block alone has an operating point in every clock
       state.
   * - R19
     - Preamp times summer gain around the outer thresholds was 2.30 at tt, 1.58 at ss and 1.30 at
       ss with fast passives, so a 26 mV pad eye gave about 41 mV at the summer output at ss.
     - blocks eye_height at ss
     - Gain of at least 2.5 around every threshold at its own operating code at every corner and
       crossing.
     - ``benches/rx_preamp.sp`` prints preamp times summer gain at each threshold's operating point:
       2.79 to 7.37 at tt, ss, ff and the four crossings (schematic). The eye row at ss waits for
       trained codes.

Review of the change
--------------------

The changed plan was reviewed by working the new strobe delay, training order, idle and CPU time
through concrete cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Training set levels, reference and DFE before the sampling phase. At ss with the tt code,
       sign-sign LMS pulls each DFE weight toward about twice h1 and the strobe scan finds no
       error-free code.
     - blocks training at ss and ff
     - Coarse centring first on a burst of levels 0 and 3 with the middle slicer and the DFE off,
       then levels and reference, DFE, fine centring and DFE again.
     - ``rtl/train_seq.sv`` runs that order with a time-out on every step (``tb/tb_train_seq.sv``,
       and the logic bench at tt and ss parameters, model).
   * - R21
     - A delay range of one UI plus 20 ps holds no whole eye, since a phase's eye repeats every
       2 UI with the other phase held.
     - blocks the eye rows at some corners
     - At least 210 ps of range at every corner.
     - ``benches/rx_strobe.sp``: at least 238 ps at tt, ss and ff, and ``doc/crossed_corners.rst`` at
       the crossings.
   * - R22
     - A binary coarse step on unevenly loaded code lines passes through far codes, and coarse steps
       sized at ss against a fixed fine range step back at ff.
     - breaks the scan and the word alignment
     - Thermometer coarse section, a fine range above the largest coarse step at every corner,
       scans in order of delay, word realignment after each coarse step.
     - ``benches/rx_strobe.sp`` prints each phase's fine range against its largest coarse step (30.3
       against 25.7 ps at tt, 40.4 against 32.6 at ss, 25.5 against 22.2 at ff) and every backward or
       oversized step: none at tt, ss, ff or the four crossings, largest fine step 1.94 ps (ff hot
       at low supply, schematic).
       ``rtl/strobe_train.sv`` scans in order of delay and realigns the words after each coarse step
       (``tb/tb_strobe_train.sv``).
   * - R23
     - An analog delay locked to the strobe loses its state when idle stops the strobe.
     - blocks wake
     - Every sampling-delay code is digital and held through idle.
     - Every sampling-delay code is a static port of ``rx_strobe``. The wake row waits for the idle
       state and the model, which are pending.
   * - R24
     - At 1.1 to 1.2 s a simulated bit the lane took 20 to 22 minutes at tt, and an ff lane at 2 ps
       steps would take twice that.
     - misses the 30-minute CI aim
     - Remove the ff solver problem so that ff runs at the tt step, drive the code ports through
       resistors from code sources, keep 256 compared symbols a path.
     - The lane holds each code port through a resistor and runs every corner with steps of up to
       3 ps, a run that stops in the solver again at 2 ps (``tests/test_lane.py``). It keeps 256
       symbols a path. Its CPU time, above 20 minutes a corner, and the CI duration are in the README
       and the pending list.

Review of the trained lane
--------------------------

The lane trained on the model was reviewed after it closed at every corner, by reading its
netlists, benches, model and logic, by rerunning CI in a clean clone, by block benches at ss and ff
with the slice's own bias and source impedances, by a DC mismatch sweep of ``rx_summer`` and by a
Yosys synthesis of the byte logic. A second review worked the changed plan through concrete cases.
Most rows below are the findings that the slicer bank, its benches, the offset calibration and the
model carry. R29 to R32 and R34 to R36 (the LMS loop, failure paths, the shared engines and wake)
belong with the logic's rework, and their rows say what covers them so far.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The summer's DACs leave saturation toward full code. At ss with ``rx_bias`` one trim step is
       8.8 mV at the summer output near code 0 and 3.7 mV at +-15, the trim's sum node sits at 98 mV
       at code 15, the output common mode falls 63 mV under the trim, and under mismatch the trim
       steps back. A successive-approximation search then leaves 6 to 7 mV.
     - blocks slicer_offset
     - Every bit source saturated with at least 150 mV on its sum node at full code (sign switches
       gated from a stacked rvt pair, bit sources with four to eight times the fins), a common-mode
       return for the trim and for every threshold bit, threshold bit sources degenerated by 44.5 mV
       at tt with an exact degenerated copy for the common mode, and a vernier pass on the threshold
       code at the end of each calibration pass.
     - ``python3 -m escarp.summer`` over every code, nominal and 8 seeds: rows
       summer_trim_backward_steps and summer_trim_sum_node at every corner, summer_sum_node and the
       weight's backward steps at ss. Hand runs gave no backward trim or weight step at any corner.
       The threshold DAC, which stepped back at carries on multiples of 32 codes (2, 21 and 22 steps
       at ss, tt and ff, at most 0.32 mV) before its degeneration, steps back at no code at tt, ss
       or ff, with sum nodes of at least 211.4 mV and its bit sources' drain-source voltage at least
       139.9 mV at any code (``make summer-curves``, hand runs of a331856, schematic).
   * - R26
     - The offset bench runs three pass and three window transients a seed, 58 to 70 CPU minutes a
       corner against 8, and holds every DFE weight at 0, so the row leaves out the DFE pairs'
       mismatch.
     - misses the offset bench's budget; the row omits a term of operation
     - StrongARM offsets from one transient a seed at two common modes, the front end on DC
       operating points with offset_cal's RTL in the loop, and a closing window with the trained
       weights on.
     - ``escarp/offset.py`` with ``tb/offset_loop.sv``, slicer_offset, offset_seeds and offset_sigma
       rows. Its CPU time is in the README.
   * - R27
     - The benches that give the model its parameters take an ideal bias, drive the slicer from
       100 ohm and clock it from a 15 ps ramp, and the aperture deck clocks from a B source.
     - breaks the bench rule; puts the trained codes at risk
     - Every bench biases from ``rx_bias``, drives each block from its real previous stage and clocks
       a slicer through the slice's own clock buffers.
     - Done for ``benches/rx_summer.sp`` (real ``rx_bias``, ``rx_vref`` and ``rx_preamp``, latch
       output stages on the DFE inputs) and the offset bench's StrongARM transient (the slice's last
       clock stages and loads). The slicer and DFE loop benches and the aperture deck clock their
       slicers through ``rx_strobe_driver`` from a copy of the delay line's last tap, into the even
       clock's loads of ``rx_slice``, and the DFE loop bench biases from ``rx_bias``
       (``doc/design_notes.rst``, Benches in the slice's clock). The strobe and divider benches, the
       slicer bench's 100 ohm data source and the model's strobe deck stand in ``signoff/pending``
       (bench_conditions, strobe_bench_loads).
   * - R28
     - The model takes the trim DAC as linear at its average step and one pulse response and DFE
       step for all eight summers.
     - costs margin share and model fidelity
     - Each DAC's curve over every code and each summer's pulse at its own operating code.
     - Not built. A model with five kinds of summer and DAC curves from ``escarp/summer.py`` was
       tried and set aside (``doc/design_notes.rst``, Each summer at its own operating code); the
       lane prints each slicer's model eye against the same slicer's lane eye.
   * - R33
     - Trims and the vernier are set at weight 0 while the row is read with the trained weights on,
       where one DFE injector's mismatch moves a threshold by up to 4.3 mV at the summer output.
     - blocks slicer_offset
     - After DFE training the vernier pass is repeated with the weights on, with the other phase's
       previous symbol held at level 1 and at level 2, and the mean is kept.
     - Step 12 of ``rtl/train_seq.sv`` with the logic bench's checks of the held level, and the
       offset bench's weights-on step and closing window (slicer_offset row).
   * - R37
     - The model bench runs inside each lane, as its own bench and for a wake fault: about 190 CPU
       minutes of CI against 180.
     - misses the CPU budget and CI time
     - The model bench at most 4 CPU minutes a corner, its DAC curves from DC operating points.
     - Not met: the model bench takes about 7 CPU minutes a corner (README). The offset bench's
       change from transients to operating points took about 150 CPU minutes out of CI.
   * - R29
     - The sign-sign LMS loop steps faster than its own delay and leaves the byte's DFE weights
       spread over 18 to 26 codes at tt.
     - costs margin share and repeatability of the trained codes
     - Votes summed over blocks of at least 12 words, the loop delay skipped after every change, a
       last gear of at least 512 words, failure if a weight dithers by more than one code.
     - Not built; ``signoff/pending`` (dfe_weight_spread, margin_share).
   * - R30
     - A failure leaves check_clear set and strobe_train running, and the word-clock flops leave
       reset without a synchroniser.
     - training's failure flag and status; recovery
     - check_clear cleared on every failure and at start, an abort to every engine, one reset
       synchroniser on the word clock, a retrain-after-failure case.
     - Not built; ``signoff/pending`` (logic). The calibration passes now hold every weight at zero
       on a retrain, which the logic bench checks at each weights-on vote.
   * - R31
     - The byte logic synthesises to 100,385 ASAP7 cells with an engine set in every slice, ten
       times the flow's register-heavy case.
     - blocks the flow rows and CI time
     - One set of training engines for the byte, at most 25,000 ASAP7 cells.
     - Not built; ``signoff/pending`` (flow, logic_size). The verniers grew the byte to 142,978
       generic cells in Yosys.
   * - R32
     - There is no idle or wake, and wake on today's steps takes more than 64 word clocks.
     - blocks the wake row
     - A wake path of its own with the divider released in a known phase and a marker slip search.
     - Not built; ``signoff/pending`` (escarp:spec:wake, idle_wake).
   * - R34
     - The wake slip search can't cross a word boundary, so a slice can run a word behind the others.
     - blocks the wake row
     - Slip and word delay chosen together, with a spare word of delay each way.
     - Word alignment in training now takes slip and word delay from the same marker and adds a
       spare word (``tb/tb_word_align.sv``, the logic bench's lanes_most_of_ui case). Wake is not
       built.
   * - R35
     - Each slice's gearbox, checkers and register copy leave about 70,300 cells in the slices.
     - blocks the flow rows and CI time
     - A FIFO of four words, the marker on the middle slicer, the checkers in the shared set.
     - Not built; ``signoff/pending`` (flow, logic_size).
   * - R36
     - Serving the slices in turn makes the last LMS gears alone take 49 us.
     - misses the training_time stretch row
     - One LMS control with the vote counters in each slice.
     - Not built; training takes 14.8 / 14.1 / 15.9 us at tt / ss / ff today (model bench, model).
   * - R38
     - Codes trained at ss fail at ss cold, where both phases sample before the eye.
     - blocks use after a temperature change
     - Train the byte again after the temperature moves.
     - README, Results. No bench runs it.
