Design notes
============

Each failure met while designing the slice, with its cause and the fix. Figures come from the
schematic benches named in each note, at the corner given.

Transmitter
-----------

False operating point in the driver bench
   At ss with 360 pull-up fins, the DC point of ``benches/driver.sp`` put level 1 at 365 mV instead
   of 466 mV, with 7 mA flowing into a segment's inner node and no way out. Plain Newton on the OSDI
   devices had stopped at a point that breaks KCL, with no error, and a nearby size converged
   correctly. Every deck with the driver now sets ``.option noopiter`` so that the operating point
   starts with gmin stepping. The transient gives the same levels either way.

Shoot-through in the predriver
   The first ``tx_predrv`` turned the pull-up on about 4 ps before the pull-down turned off, which
   carried up to 25 fC a segment a transition, about 6 % of the driver energy. The NOR and NAND
   stages are now skewed so that turn-off leads on both edges. The overlap fell below 1 fC and the
   step energy from 105 to 57 fJ at tt, with no extra device.

Pull-down leakage with the driver disabled
   An lvt pull-down would leak about 1 uA at ss with the pad held at VDDQ during a read. The
   pull-down is rvt (about 0.17 nA a fin at 105 C), whose ss and ff resistance ratios also track the
   lvt pull-up. ``benches/driver_off.sp`` shows 164 nA at ss.

Serialiser retiming
   A single latch or flop a bit cannot serve: bit 3 must be held about 485 ps past its input change,
   longer than one phase. Each bit now passes one to three latches on successive quarter-rate
   phases, so that it is stable through its own output slot (``benches/tx_ser.sp``).

Operating point of the serialiser
   Latch devices of one fin gave a NaN operating point, and with the real predrivers the operating
   point failed at ff, because the dynamic latch nodes float at DC. The latch devices have two fins,
   and the transmitter benches start their transient from ``uic``.

Thresholds of the transmitter bench
   Thresholds at the nominal levels left 22 mV of margin at ss, because rfactor 1.2 lifts level 0 to
   366 mV against the fixed 48 ohm load. The bench now places its thresholds midway between the
   measured levels, as a trained receiver does.

Predriver dead time
   Each segment turned off 6 ps (tt) and 9.5 ps (ss) before its other device turned on. While a
   segment was undriven the far-end termination pulled the pad up, so rising edges came early and
   falling ones late, a part of the write eye that depended on whether the symbol changed. With the
   turn-off devices at 6 fins instead of 10, the driver bench's edge spread at ss fell from 10.5 to
   2.8 ps (``benches/driver.sp``).

MSB and LSB streams out of step
   The MSB stream drives two predrivers and switched later than the LSB stream, so a step from level
   2 to level 1 first rose toward level 3 (a 34 mV overshoot at ss). The LSB stream now carries a
   matched input load in ``tx_slice``.

Floating serialiser latches
   The clocked-inverter latches of ``tx_ser4`` left their outputs and stack nodes floating while
   both clock devices were off, and the node in front of bit 3's ck180 latch floated too. Each latch
   is now a pass gate into a storage node, an inverter and a one-fin sram keeper, with the same clock
   loads and slot timing. The block alone now has an operating point in every clock state at tt, ss
   and ff, where the old one needed gmin stepping in 9 of 12 cases and found none at ff in slot 0.

Serialiser keeper strength
   With one-fin rvt keepers a 1 written through the pass gate reached only 0.56 vdd at ss, just past
   the inverter's threshold. sram keepers give 0.68 vdd for a 1 and 0.18 vdd for a 0.

Serialiser output balance
   q fell 9.5 ps (tt) and 18.5 ps (ss) later than it rose under its real predriver load, because q_n
   rises through three 2-fin lvt PMOS in series, so isolated symbols came out short on one stream.
   More output NMOS fins made up only part of it. The mux pull-ups are slvt, which are stronger with
   the same gate load on the clocks and data, and the output NMOS is a 3-fin slvt device. The lag is
   1.9 and 3.8 ps at ss in ``benches/tx_ser.sp``, and the ss write eye rose from 9.9 to 13.1 mV. The
   bench's first skew figure paired edges of different slots and read -3.9 ps at ss while the real
   lag was 15 to 18 ps, so the bench now averages the rise and fall delay over every edge.

Receiver front end
------------------

Termination switch written with a multiplier
   The disabled 480 x 4-fin lvt switch stopped the ff write-path pulse run at 4.79 ns on
   ``vvdd_rx#branch``. Alone in a DC sweep, the ``m=480`` device failed gmin stepping, while one
   device of the same fin count converged at once. The switch is one 2400-fin rvt device of 3.4 ohm
   at tt (7 % of 48 ohm), and the ff pulse run completes with 5 ps steps (``benches/rx_term.sp``).

Enable kick on the termination switch
   With the switch disabled its drain follows the pad, and the gate-drain capacitance moved the gate
   by 0.13 V at ff through a 4-fin inverter. A 48-fin pull-up holds it to 0.04 V at ff and 0.05 V at
   ss. When enabled the drain barely moves, and 16 fins hold the gate within 12 mV.

Singular matrix in the termination bench
   At ss with fast passives the default solver warned of a singular matrix at the first point of the
   leakage sweep. The bench uses KLU, with identical figures.

Outer thresholds through a shared preamp
   The summer's DAC placed each outer threshold about h0 off a preamp shared by all eight summers,
   which compressed there, and preamp times summer gain around the outer thresholds fell to 1.30 to
   2.30 over the corners and crossings. Each threshold, and the error slicer, now has its own
   rx_vref and rx_preamp, every summer works near its code zero, and the product is 2.79 to 7.37 at
   tt, ss, ff and the four crossings (``benches/rx_preamp.sp``). Each preamp drives two summers
   instead of eight, so it trades bandwidth for gain and still reaches 15.4 GHz at ss.

Summer pair in triode behind a low-threshold preamp
   At the low reference the preamp tail lost current and its output common mode rose to 0.52 V at ss,
   which pushed the slvt summer pair into triode, and the summer's gain fell to 1.06 at ss with fast
   passives. An lvt summer pair holds 1.86 to 1.90 over 0.48 to 0.56 V at ss.

Preamp flavour against the input range
   An rvt pair starved the tail at the low threshold when cold, and an slvt pair went into triode at
   the high threshold at ss hot, where its gain fell to 1.09. lvt with 1 kohm loads keeps all three
   thresholds between 1.70 and 2.70.

Slow tail from the DAC sign switches
   With their gates at vdd and a small code, the on switch sat in triode and hung the sum node on the
   output, a 25 to 50 ps tail that read as 14.4 ps around the crossing at ss. Gates from a 0.45 V rvt
   diode keep the switches saturated, and tau is 7.8 ps at ss. The first summer bench measured tau
   away from the crossing and drove its codes from ideal sources, so its 12.4 ps understated the old
   design, which reads 15.0 ps at ss around the crossing.

DFE weight DAC compression
   Steps at low codes were 2.1 mV against a 0.9 mV mean, because the PMOS diode lost headroom and the
   NMOS tail mirror's drain mismatch gave 1.35 times the current at low codes and 0.83 at full
   scale. The weight current is now sunk straight from the pair tail, and a copy serves only the
   common-mode return. Steps are 1.0 to 1.3 mV and even across codes.

Preamp input pair in triode at level 3
   With lvt input devices the pad-side device went into triode at level 3, and the gain at the upper
   threshold fell to about 1.0. The input pair is rvt, which balances the two outer thresholds
   (1.41 and 1.50 at tt, ``benches/rx_preamp.sp``).

Preamp bandwidth into the real summers
   Against stand-in loads the preamp reached 15 to 16 GHz, and the real summers cut it to 14.3 GHz
   at ss. Loads of 650 ohm, more current and a 16/32-fin pad switch bring it to 16.8 GHz at ss.

Bias settling
   A 1 pF capacitor on nbias took 15 ns to settle at tt, slewed by 40 uA. It is 0.3 pF, which
   settles in 4.6 ns (``benches/rx_bias.sp``).

Reference sweep with behavioural code bits
   A DC sweep with behavioural code bits found a false solution at code 5, with an inverter output at
   0.75 V. The reference bench runs one operating point for each code.

Summer common mode under a one-sided DAC
   Sinking the whole threshold current from one output pulled the summer's output common mode from
   0.54 to 0.33 V at full scale, and the gain collapsed. Half of the upper bits' current is returned
   into each output, so the common mode moves by 50 mV or less.

Summer threshold range through a copied sink
   A threshold sink copied through a PMOS and an NMOS mirror was 2 times too strong at low current
   and 0.6 times at full scale, because of the drain voltage mismatch, and the range stuck near
   119 mV. The DAC now sinks directly, and the copy serves only the common mode.

Summer output resistance
   The FinFET's own gain is only about 13, so the output resistance at ss is about 4.1 kohm against a
   7.2 kohm load. Stacking the pair or the bleed pushed them into triode within 0.2 V of headroom, so
   the summer's gain at ss stays at 1.74 (see the open items).

DFE loop bench without its loads
   The DFE loop bench gave 56 ps at ss with q and qb unloaded. Loaded as in ``rx_slice`` (four
   summers' DFE pairs, a deserialiser and 1 fF routes) it is 60.8 ps at ss, within the 90 ps
   budget (``benches/dfe_loop.sp``).

SR latch delay
   With lvt latch devices of 3 to 4 fins into four DFE gates the latch took 34.7 ps at ss against
   20 ps. The latch is slvt with 10-fin PMOS and 16-fin NMOS stacks, at 19.1 ps
   (``benches/rx_slicer.sp``).

Deserialiser operating point
   The TSPC flops have nodes with no DC path, and the transient failed with NaN at the operating
   point. Decks with rx_deser4 set ``.option rshunt=1e10``.

PMOS instance names
   An instance name starting with P is a coupled transmission line to ngspice. Every device name
   starts with N.

Summer DAC sum nodes at full code
   The threshold DAC's sum node sat at 72 mV at code 255 at ss, the trim's at 99 mV at code 15 and
   dfetail at 97 mV at weight 31, and the diodes of the threshold and weight copies at 142 and
   141 mV, so the bit sources left saturation toward full code (``python3 -m escarp.summer --corner
   ss``, nominal, schematic of aba3c45). The sign switches take their gates from two stacked rvt
   fins (0.52 V at ss) and are 12 and 6 fins wide, the DFE pairs 2 fins, and the copies' diodes
   8 fins. Over 8 mismatch seeds the least sum node at full code is now 192.5 mV at ss and
   210.1 mV at tt and 212.9 mV at ff (threshold), with the trim's at 215.8, 222.0 and 225.7 mV and
   the weight's at 198.9, 254.8 and 284.1 mV (``python3 -m escarp.summer --corner X``, schematic).

Sign switches in triode at small codes
   With the higher gate level and wider switches the threshold's sum node rose to 0.41 V at code 2
   at ss, 30 mV below the outputs. The on switch sat in triode and tied the output to the sum
   node's capacitance, and the summer's bandwidth fell from 26 to 17 GHz and its DFE settling from
   17 to 58 ps (summer bench at ss, schematic). A constant current on the sum node, cancelled
   through a second pair of switches, kept the switch saturated but its sources' capacitance left
   15 GHz. The bleed now takes 80 uA, which lifts the output common mode by 56 mV at ss: 21.0 GHz
   and 22.4 ps, with the summer's gain at the middle threshold falling from 1.97 to 1.56 at ss
   (summer bench at ss, schematic, against the circuit of aba3c45 in the same bench).

Carry steps through one-fin bit switches
   Bits 4 and 5 of the threshold DAC ran 5 and 10 uA through one-fin switches, and the curve fell
   back at every carry into bit 4 and above, by up to 2.1 mV at the summer output at ss with no
   mismatch. Each bit switch now grows with its bit.

Leakage of wide slvt bit switches
   Scaled slvt bit switches leaked about seven steps at threshold code zero at ss, which read as a
   4 mV step where the sign turns. The switches are lvt.

Threshold DAC mismatch
   With four fins a half unit, the threshold curve stepped back 48 times over 8 seeds of 10 mV on
   one fin at ss, by up to 1.69 mV at the summer output, at the major carries. The sources have 32
   fins a half unit on a reference of their own. Over the same 8 seeds the curve still steps back
   twice at ss (seed 2 at 191 to 192 and -192 to -191, by 0.008 and 0.005 mV), 21 times at tt
   (seeds 1, 2, 6 and 7, at carries on multiples of 32 codes, by up to 0.20 mV) and 22 times at ff
   (by up to 0.32 mV). Cold, the sources' gm/Id is higher than at 105 C, and an undegenerated binary
   DAC of this range needs about 280 fins a half unit, or unary upper bits, to hold the major
   carries under 0.3 of a step; source degeneration within the sum node's headroom is the fix taken
   (Threshold carries under mismatch). The trim and weight curves step back at no code at any of
   the three corners.

Threshold carries under mismatch
   With 32 fins a half unit and no degeneration, a half unit of the threshold DAC is 0.217 uA (10 uA
   on the reference's 1472 fins), in weak inversion, where a bit's current moves by gm/Id times its
   threshold shift. At the carries on multiples of 32 codes the upper bit's error against the bits
   below it exceeded an LSB in some seeds: 2 / 21 / 22 backward steps over nominal and 8 seeds of 10
   mV on one fin at ss / tt / ff, by up to 0.008 / 0.20 / 0.32 mV at the summer output (the hand
   runs of Threshold DAC mismatch).

   Each bit source now sits on a resistor of 204.8 kohm over its bit weight (bit 0 204.8 kohm, bit 7
   1.6 kohm, times rfactor), 44.5 mV at tt, which divides the sources' threshold mismatch by 1 +
   gm*R, and the reference diode on 4452 ohm, 44.5 mV at its 10 uA, so the mirror ratio holds. The
   common-mode copy feeding pthr, 3.125 fins a half unit on the weight's diode, could not follow
   degenerated sources over the corners; it is now an exact copy of the threshold sources on their
   reference, with the same resistors and switches of 1, 1, 1, 2, 4, 8, 16 and 32 fins as the main
   switches.

   Over nominal and the same 8 seeds the curve steps back at no code at tt / ss / ff. Its smallest
   step is 0.233 / 0.287 / 0.233 mV and its largest 0.99 / 1.30 / 1.03 mV at the summer output,
   mostly at the sign turn from -1 to 0 (nominal at ss 1.12 mV there, 1.31 mV before the change);
   the least sum node at full code is 217.5 / 211.4 / 219.7 mV, the least drain-source voltage of a
   bit source that is on 155.9 / 139.9 / 158.3 mV and of a copy source 214.3 / 163.7 / 243.1 mV
   (``python3 -m escarp.summer --corner X --dacs threshold --jobs 1``, hand runs of a331856,
   schematic, 1503 / 878 / 1486 CPU seconds). The nominal full scale at ss falls from 158.5 to 137.8
   mV at the summer output, by 13 %, since the degeneration follows rfactor; the threshold curve's
   operating points fall back to gmin stepping at 479 of 511 codes against 52, 137 CPU seconds a run
   against 35 (``--seeds 0``, hand runs of 6a13665 and of the circuit of 445865c under it). The trim
   and weight DACs at ss keep no backward step and sum nodes of 215.8 and 198.9 mV (``--dacs trim``,
   ``--dacs weight``, hand runs of 6a13665).

   The model bench at ss still trains (status f0, no failure). Its threshold step at the pad falls
   from 0.232 to 0.180 mV and its full scale from 53.1 to 44.7 mV, a straighter curve (full scale
   over 255 zero-code steps 0.97 against 0.90); the other parameters move by less than 0.2 %. The
   trained thresholds of e0, e1, e2, ee, o0, o1, o2 and oe move from -63, -2, 63, -125, -61, 0, 64,
   -129 to -69, 1, 61, -128, -62, -1, 69, -132, and on them the model's smallest eye at the summer
   outputs reads 105.0 mV against 113.0 mV and its smallest margin at the pad 8.66 against 7.63 mV
   (``python3 -m escarp.model --corner ss``, hand runs of 6a13665 and of the circuit of 445865c
   under it, model, 193 and 206 CPU seconds). The offset bench at ss reads a worst offset of 7.22 mV
   at the summer output against 6.86 mV (10 mV row); the largest shift of an outer code's offset
   from the zero code's falls from 34.2 to 17.0 mV, most likely since the degeneration also divides
   the gain error between the summers' threshold DACs, and the trim range rises from 4.34 to 5.81
   measured sigma (``python3 -m escarp.offset --corner ss --jobs 1``, hand runs of 4e36f8d and of
   the circuit of 445865c under it, schematic, 340 and 366 CPU seconds). Neither bench was run at tt
   or ff.

   A variant with 163840 ohm over the bit weight and 3562 ohm on the reference (35.6 mV) left more
   headroom but read two odd steps at ff, most likely false operating points, in a hand run of an
   earlier build of this change whose commit is not kept, and was set aside.

False operating point in the threshold curve
   Under the degenerated threshold DAC, at ngspice's default reltol of 1e-3, code -98 of seed 8 at
   ff, started from the operating point at code -111, settled at 52.54 mV at the summer output,
   11 mV below the line through its neighbours, with the zero-current PMOS diodes pdfe and ptrim
   15 mV high: one backward step of 10.28 mV (``python3 -m escarp.summer --corner ff --dacs
   threshold --jobs 1``, hand run of 1c04388, schematic). From the starts of codes -127 and -95, or
   at reltol 1e-4 from the same start, it reads 63.50 mV, on the line. The bench solves every
   operating point at reltol 1e-4; the other codes of that band moved by less than 0.1 uV and its
   CPU time by about 4 %, and the tt and ss figures of the runs at both tolerances agree.

Copy currents at the DAC's own output swing
   The curve is taken at a fixed input, where a large code swings the outputs apart and the two PMOS
   injectors of the common-mode copy return unequal currents. With a copy of the upper four bits
   only, the curve stepped back 0.13 to 0.48 mV at every carry into bit 4 from code 79 at ss. The
   copy now carries every bit, so the injectors' share moves smoothly with the code.

Summer time constant through the real preamp
   Driven through the real preamp, a step carries the preamp's own pole, near 10 ps at ss, and a
   step from the DFE carries the latch output's edge: the circuit of aba3c45 read 22.9 ps that way
   where its step from an ideal source read 7.8 ps. The bench takes the time constant from the
   summer's own transfer, output over input, as 1/(2 pi f3dB): 6.1 ps for that circuit at ss.

Benches in the slice's clock
   The rx_slicer and DFE loop benches clocked their slicers from a 15 ps ideal ramp, and the model's
   aperture deck from a behavioural source shaped as the strobe deck's 20-80 % rise. A first rebuild
   put the whole rx_strobe and rx_bias in front of each bench: the slicer's clock rose in 16.2, 22.9
   and 12.9 ps at tt, ss and ff against the strobe deck's 16.8, 23.5 and 13.7 ps, but each bench then
   simulated the strobe path and waited for rx_bias and the clocks to settle (the strobe bench's
   full scan past 30 CPU minutes at ss, its cut inside the model bench 483 CPU seconds at ss and 0 C,
   the deserialiser bench 9 minutes a corner), so it was not merged.

   rx_strobe now ends each phase in a subcircuit of its own, ``rx_strobe_driver`` (the 4-fin inverter
   and the 16-fin driver with their wire loads); flattened, rx_strobe holds the same 378 devices on the
   same nets, and the model's cut of the strobe bench moved by at most 0.003 ps (the model bench at ss
   before and after, below). The two benches and the aperture deck drive it from a copy of the delay
   line's last tap (tap 15's 2-fin inverter with coarse cell 10's second leg, off as at every code
   below 10) under a 16 ps ramp, and load it as rx_slice loads the even clock: four slicers, four
   deserialisers, the divider held in reset and the route of 3 fF times the wire factor. A copy of the
   tap and not a resistor, so that the driver's input has an inverter's edge. The DFE loop bench biases
   its summers from rx_bias. Its operating point then failed at ff ('timestep too small' at rx_bias's
   enable node) until the bench set ``noopiter``; at ss dynamic and true gmin stepping fail and source
   stepping completes, which is 24 of the 32 CPU seconds of the model's cut of the bench, and source
   stepping alone (``gminsteps=0``) takes 75 iterations at ss but fails at ff.

   Hand runs of each bench at the corner (``escarp.crossed.run``, one ngspice thread, schematic,
   doubled wire loads, commit 287bd2e against 445865c), before and after: the 20 mV decision took
   16.50 / 20.86 / 13.73 and now 17.55 / 23.12 / 14.18 ps at tt / ss / ff, the slicer delay to its
   latch output 32.47 / 42.91 / 26.18 and now 33.56 / 45.16 / 26.68 ps, and the DFE loop 45.83 /
   60.61 / 37.41 and now 47.00 / 62.69 / 37.02 ps, within the 40 and 90 ps rows at ss. The slicer
   bench took 13.6 / 15.1 / 12.3 and now 37.8 / 34.6 / 30.4 CPU seconds, and the DFE loop bench 45.8
   / 39.9 / 40.5 and now 79.3 / 92.9 / 76.3, on a machine shared with other runs. In the slicer bench
   at ss the clock rises in 27.9 ps (20-80 %) and comes 30.8 ps after tap 15; with the estimated route
   of 3 fF in 22.9 ps and 27.4 ps (the bench with its clock written out, and at wire factor 1), where
   the strobe deck gives 23.4 and 28.0 ps (a hand run with its taps saved, commit 5c6e577); at tt and
   ff the bench's clock rises 1.3 and 1.0 ps faster than the strobe deck's, whose steps are 3 ps.

   The aperture deck places each ramp by the driver's delay, from a short deck of the clock alone (29.0
   / 38.1 / 23.5 ps at tt / ss / ff). Its clock rises in 16.3 / 23.1 / 13.1 ps against the strobe
   deck's 16.8 / 23.4 / 13.6 ps, both with the model's estimated route of 3 fF, and the sampling
   instant moved from 5.44 / 7.66 / 4.41 to 5.52 / 8.52 / 4.29 ps after the clock's crossing (hand runs
   of ``escarp.params.aperture``, schematic, commits 445865c and 287bd2e). The clock and aperture decks
   take 6 and 41 CPU seconds at ss against the behavioural deck's 19, and the model's cuts of the
   slicer and DFE loop benches 10 and 31 against 5 and 5 (each pair run side by side). ``python3 -m
   escarp.model --corner ss`` (schematic) still trained the byte to done, status f0, in 14.40 us, with
   the even phase at coarse 6, fine 4 as before and the odd phase at 6/0 against 6/4; the references,
   thresholds and weights moved by up to 2 codes, the smallest eye at the summer outputs from 113.0 to
   85.7 mV (o1) and the lane slice's margin from 42.9 to 34.8 mV, and the bench took 248.6 against
   189.8 CPU seconds. At tt, where the parameters moved by at most 1.2 ps and neither strobe code
   moved, the references, thresholds and weights moved by up to 4 codes, each slicer's eye by -8 to +23
   mV and the smallest from 133.5 to 131.6 mV, in 250.7 against 184.9 CPU seconds: the trained codes
   spread from run to run as the pending list says (dfe_weight_spread), so one run a side does not show
   how much of the ss eye the new figures cost.

   The model's strobe, clock and aperture decks held the bank's routes (the clocks' 3 fF, the slicer
   outputs' 1 fF, the preamp outputs' 2 fF) at their estimate beside summers and slicers at rx_slice's
   own doubled wire loads, where the lane signs off the doubled view: with the clock route of rx_slice
   at 6 fF the strobe deck's even clock rises in 19.5 / 28.4 / 15.2 ps in place of 16.8 / 23.4 / 13.6
   and comes 2.0 / 3.4 / 1.1 ps later (hand runs of that deck with its route doubled, commit 5c6e577).
   Each route card of those decks now carries ``wire_factor``, set to rx_slice's own 2 in the deck,
   and the margins' wire-load views put their factor in its place.

   After the routes were doubled (commit 52c1102) the model bench at ff stopped in the aperture deck:
   gmin and source stepping and the transient operating point all failed, last at the copied tap's
   output, where the clock deck beside it had solved. With every node shunted by 1 Gohm in place of
   10 Gohm the same deck solved (a hand run). The clock and aperture decks now run once more so when
   they fail, and the parameter file's source says when that happened.

   In the CI run of ecc498c the aperture sweep (offsets of -2 to 16 ps) found the flip at ss between
   its first and second toggle of each sense, one toggle from failing, and on commit a947ca5 at ff with
   slow passives (then on the behavioural clock) it found none on falling toggles. The sweep now runs
   from -6 to 10 ps: hand runs of the model bench on it gave the same sampling instant within 0.02 ps
   at tt, ss and ff (6.151 / 7.779 / 4.357 ps) and the same trained codes, in 223.9 / 208.8 / 224.1
   CPU seconds with three runs at once.

   The offset bench clocked its StrongARMs through a copy of the same driver written into
   escarp/offset.py, which lacked the 0.15 fF wire load on the clock; it now instantiates
   ``rx_strobe_driver`` from the 50 ohm pulse as before.

Strobe receiver
---------------

CML stage at a low common mode
   An 8-fin slvt pair with 1.2 kohm loads gave 0.1 V of swing at ss, too little to toggle the
   CML-to-CMOS stage, because the 0.33 V input common mode left the tail about 40 mV. A 16-fin pair,
   a 40-fin tail and 2.4 kohm loads give 0.34 V.

First delay trim
   A single switched node saturated above code 20 and stopped the clock at code 31, because the
   NMOS switch passes only vdd - Vt and 31 units on one node do not settle in a half period. Ideal
   capacitors behind switches gave 4.3 ps steps and followed cfactor, so the step spread 2.5 times
   over corners. The trim now switches the gate capacitance of PMOS devices from the code bit, split
   over two nodes: 1.40 ps a step at tt, within 0.15 ps over corners (``benches/rx_strobe.sp``).

Sampling delay: shared capacitor node
   The first coarse cells put both NMOS capacitors of a cell on one node driven by an inverter from
   the code. That node bounced about 0.17 V as edges passed and coupled taps about 100 ps apart, so
   coarse steps at tt ran from 2 to 45 ps. Each leg now has its own plate behind its own switch.

Sampling delay: off-state load
   With the code-derived node on source and drain, an off leg still loaded its tap with 40 to 60 % of
   an on leg, which added dead delay and power. An NMOS switch gated by the code bit in front of a
   PMOS capacitor, with a one-fin PMOS holding the plate at vdd while the leg is off, leaves only the
   switch drain on the tap, and the code line carries only gate charge.

Sampling delay: rising and falling edges
   Cells on adjacent taps, always loaded in the same order, moved the two clock edges differently
   (4.4 against 5.5 ps a cell at tt), so the duty drifted with the code. Cell k now loads taps k and
   k+1, which alternates the order and keeps the two edges within 1.5 ps.

Sampling delay: fine MSB step
   With exactly binary fine legs, code 01111 to 10000 stepped back 0.1 to 0.7 ps at ss. An MSB leg of
   84 fins instead of 80 makes that step +0.4 to +0.6 ps.

Sampling delay: fine step at ss
   At ss the odd phase had one fine step of 2.10 ps, and the even phase read 3.42 ps with four
   backward steps; exact binary legs and a larger MSB leg did not take the step below 2 ps. Most of
   it was the bench's reading. An edge that passes a leg while the leg switches moves by up to
   20 ps, and the line carries part of that into the next two edges, so the pair of edges measured
   two periods after a code change read up to 1.5 ps early on the even phase at ss. A measured time
   past 100 ns kept seven digits, 0.1 ps, and steps of up to 5 ps moved single delay steps by up to
   0.25 ps against a run at 1 ps. Each code now holds for 1.75 ns, the measured pair enters four
   periods after the change, each delay and high time is measured as a difference, and the bench
   holds its time step to 2 ps. The fine legs were then sized from simulation against about three
   fins of fixed load a leg (3, 9, 20, 42 and 87 fins), so that the carries from 0111 to 1000 and
   from 01111 to 10000 step 1.3 to 1.7 ps at ss. The largest fine step is now 1.43, 1.64 and 1.74 ps
   at tt, ss and ff, with no backward step (``benches/rx_strobe.sp``, schematic).

Sampling delay: duty at ss with fast passives
   At ss with fast passives the even phase read fine steps up to 15.5 ps with 13 backward steps and
   an even range of 542 ps. The switch passes a leg's plate only up to about vdd - Vt, so a leg
   loads the rising edge of its tap about twice as much as the falling one, and a loaded tap is high
   about 30 ps less than it is low at ss. A clock that enters the coarse taps more than a few ps off
   50 % duty narrows from tap to tap until it is lost, and fast passives cut the CML swing that
   switches the CML-to-CMOS stage by a fifth. The CML loads went from 2.4 to 3.2 kohm, which gives
   0.39 V at ss and 0.27 V with fast passives, and the clocks' high times now
   stay between 109 and 135 ps over tt, ss, ff and that crossing: 1.82 ps largest fine step and no
   backward step there (``benches/rx_strobe.sp`` through ``escarp/crossed.py``, schematic).

Strobe bench measuring a delay longer than a period
   The delay exceeds a strobe period at some codes, so the bench now pauses the strobe from 5.1 to
   6.2 ns and takes the whole delay from the first edges after the pause. Each code's edge is
   searched within half a period of a reference delay, and an edge that appears after the next code
   change counts as a failure. The even edge, measured 125 ps sooner after a code change than the odd
   one, read up to 30 ps early at ss with 0.75 ns windows, so every code now holds for 1.25 ns.

Code search deck with metastable slicers
   The strobe deck of the code search loaded each clock with real slicers whose inputs were tied
   together, and the metastable latches stopped the solver ('timestep too small') at 3.48 ns. The
   slicers' inputs now differ by 30 mV.

Divider output timing
   The deserialisers need clk1g to rise 60 to 100 ps after clk_even, but gate delay spreads 1.8
   times from ss to ff. The divider takes its output from the counter's slave node and puts most of
   the delay in an RC, which spreads about 1.5 times: 95.7 ps at ss and 65.6 ps at ff.

Strobe path half a UI late (first lane)
   The first lane run at tt sampled 67 ps after the centre of the read eye, right on the data
   transitions, with 156 read errors in 222 symbols. The strobe arrives centred at the pads, but its
   receiver took 92 ps from the pads to the slicer clocks while the data took about 25 ps to the
   summer outputs, and the 5-bit trim covers only +-21 ps. Two RC sections in each phase's chain
   now add about 60 ps at tt, so that the strobe path trails the data path by one UI and each phase
   samples the centre of the following symbol. The data path scales with rfactor and cfactor, and so
   does the added delay. That padding moved with the corner, and the thermometer sampling delay
   above has replaced it.

Deserialiser size and the lane's CPU time
   The first lane took 22.7 CPU minutes at tt, against 16, and the eight deserialisers of 76 devices
   each were a third of the receiver. The deserialiser now uses four static flops on the 4 GHz clock
   and capture pass gates that hold while clk1g is high, 44 devices, with zero errors at tt, ss and
   ff for clk1g from 35 to 125 ps after clk_even (``benches/rx_deser4.sp``). Its outputs are valid
   from the rising edge of clk1g to its falling edge.

Channel
-------

Incomplete inductive coupling
   Coupling victim to each aggressor but not the aggressors to each other made ngspice warn of an
   incomplete set of couplings. The aggressors are coupled with kL squared.

Mutual capacitance with a lossy dielectric
   A plain mutual capacitor made the coupling depend on frequency against the lossy shunt branches.
   The mutual admittance is kC times the whole shunt admittance.

Lane
----

Operating point of the whole slice
   The operating point of the whole lane failed after three minutes of gmin and source stepping,
   because the dynamic latches and flops have no DC solution. The lane starts its transient from
   ``uic``, with the reference and bias nodes set from their own operating point, since the
   reference's decoupling takes about 100 ns to charge.

Stiff code tie
   A 1 ohm tie from the low code level to ground, loaded by many gates, made the trapezoidal
   integration ring until the time step collapsed at 8 ns. The low code level is a source.

Write tap from one pulse
   The DRAM bench receiver read its first tap from a lone level-1 pulse and got 13.3 and 11.7 mV at tt
   and ss, against 18.4 and 16.5 mV fitted on the PRBS burst, and made 3 errors at ss. It now fits its
   tap, references and sampling phase on the burst (``escarp/dram.py``, ``doc/write_eye.rst``). Its
   first version sampled at the tallest point of the eye, which moved from run to run, so it now
   centres between the offsets where the eye falls to half its best.

Write path references
   With the DRAM bench receiver's thresholds at the centre of the settled levels plus and minus h0,
   the tt lane made 3 write errors in 256 symbols, though all three eyes were open by 26 mV or more.
   The sampled level steps shrink going up (80, 76 and 72 mV after the first tap), and the long
   skin-effect tail keeps the settled levels from being reached in a short bench, so the middle
   threshold sat 17 mV low. The bench receiver now trains its three references on a PRBS7 burst in
   its own pulse-response run, each midway between the neighbouring levels once the first tap is
   taken out, as a PAM4 DRAM trains a reference for each eye.

Outer thresholds placed between settled levels
   The first code search put each outer threshold midway between two settled pad levels (408 and
   642 mV at tt). At the sampling instant the levels are only a main cursor h0 apart (77 mV, against
   117 mV settled), so the outer slicers saw almost every symbol on one side. The search now places
   each outer threshold h0 from the centre, midway between its own levels as sampled, and takes each
   threshold as the midpoint of its crossings with the DFE pairs all up and all down. The tt lane then
   decided every slicer's symbol correctly.

Read stream ahead of the sent stream
   With the strobe trailing by one UI, the first slicer decision of the lane already belongs to the
   third sent symbol, and the comparison, which searches only for a receiver that lags, reported 193
   errors in 256 symbols for a receiver that made none. The comparison now starts from the latest
   sent symbol that the first received one can be, found from its time, so the latency it searches
   is never negative.

Solver at the fast corner
   At ff the lane stopped with 'timestep too small' at the transmitter's quarter-rate clock buffer
   with steps of up to 5 ps, with or without a tighter tolerance or more iterations. With steps of up
   to 2 ps it ran. (Now superseded: see the lane's time step below.)

Strobe stopping before the end of the lane
   The strobe's bench source was as long as the read pattern, which ended 3 ns before the lane, so
   the last 1 GHz words were never taken and the tt lane compared only 252 read symbols. The patterns
   now run to the end of the lane.

Fast corner stopping the lane
   At ff the lane's write-path pulse run stopped with 'timestep too small' near 5 ns, with steps of 2
   or 5 ps, a tighter tolerance, first-order integration or more iterations alike. The same run
   completed without the disabled rx_term on the write pad. The cause was the termination switch
   written with a multiplier (see the receiver notes). With one rvt device the ff pulse run completes
   at the 5 ps step of tt, in 82 CPU seconds against 156 at 2 ps.

Fast corner and the lane's time step
   With the new sampling delay and front end, the ff lane's main run stopped with 'timestep too
   small' at 5.03 ns with steps of up to 5 ps, and a 6 ns slice stopped too with reltol 1e-3, trtol
   7, 4 ps steps (at 21 ps) and the sparse solver. With the sampling-delay codes centred on the tt
   lane's eye, the tt lane then stopped the same way at 32 ps. The lane ran with 2 ps steps for a
   while, at 50 CPU seconds a simulated ns at tt. Every stop followed a 'singular matrix' warning at
   an internal node of a transistor, a different one each run: a strobe trim capacitor, an error
   summer's replica switch or cascode mirror, a deserialiser flop. The channel node named in the
   stop is only the first node in ngspice's list that failed to converge. The supplies were switched
   on at full value from a cold start, so the first steps met the device models far from any bias;
   every supply now ramps up in 50 ps before the first clock edge, which took the tt stop away. At
   ff the stops stayed: with 5 ps near 2.3 ns (Gear) and 4.5 ns (trapezoidal rule), with 4 ps at
   23.3 ns of the whole lane. With the strobe's trim capacitors replaced by ideal ones, an 8 ns ff
   slice ran through at 5 ps with either method, but NMOS trim capacitors, or PMOS ones with source
   and drain on their own net, stopped it again at an error summer and a deserialiser, so no single
   device is the cause. The main run now takes steps of up to 3 ps at every corner, with which the
   whole ff lane ran through, and a run that stops is run again at 2 ps. It stays in the pending
   list, since a stop at one corner would put that corner on another step.

Lane CPU time (open)
   The lane took 25.7 CPU minutes at tt with 5 ps steps, against 16 and then 20 a corner. Three
   attempts are recorded: edges on one breakpoint grid with the KLU solver (18.7 to 13.2 minutes on
   the first lane's circuits), a deserialiser of 44 devices in place of 76, and the supply ramp with
   steps of up to 4 ps in place of 2 ps, keeping only the written vectors and ending the run 1 ns
   sooner. Load time, the device models' evaluation, is 85 % of the run: about 2050 transistors at
   3.7 Newton iterations a time point. A 128-symbol lane at 4 ps took 14.9, 14.1 and 16.3 CPU minutes
   at tt, ss and ff, but each phase would then see only half of the PRBS7 positions, so the lane
   keeps 256 symbols a path. Bench sources written as B sources with PWL tables, which set no
   breakpoints, took 9 % off a 3 ns slice. At 3 ps, the step that ff needs, a 256-symbol lane takes
   about 30 CPU minutes beside the other simulations. The figures stand in the README and the pending
   list.

   A fourth attempt splits the lane by path. The write and read paths share no net but ground and the
   supplies, which ideal sources hold, so each path is now its own deck with its own copies of those
   sources, and each rail's energy is summed over both decks. The write path's pulse deck and main deck
   need no trained codes and run in a child process beside the training, and the write deck ends 4 UI
   after the energy window, at 36.6 ns in place of 39.1 ns. The read path holds 1986 of the lane's 2257
   transistors by a count of the subcircuits, and in the first 8 ns at tt it took 226 CPU seconds
   against the write path's 46 (hand runs of each path's deck, schematic), so the read deck after the
   training still sets the wall time. The tt lane (``python3 -m escarp.lane --corner tt``, schematic,
   on a machine shared with other runs) gave the figures of the CI run of a91046a within 0.15 mV and
   took 33.7 minutes of wall time and 37.3 CPU minutes with every child process counted: the training
   12.2, the write path's main deck 2.6, the read deck 21.2, and the pulse deck, the reference's
   operating point and the measurement 1.2. The ff lane gave the figures of that CI run within 0.04 mV
   on the read eyes and 0.23 mV on the write eye, and took 29.6 minutes of wall time and 33.6 CPU
   minutes: the training 13.6, the write path's main deck 2.8, the read deck 15.9 and the rest 1.4. The
   lane still misses the 20 CPU minutes a corner, and the wall time of about 22 minutes aimed at for
   ff.

   In the fresh-clone CI run of ecc498c, after the model bench's third round of cuts, the lanes took
   18.1 / 16.9 / 18.4 CPU minutes at tt / ss / ff (the model 4.3 / 3.9 / 4.1, the write deck 1.3 / 1.4
   / 1.4, the read deck 11.8 / 10.8 / 12.1) and 18.4 / 17.1 / 18.5 minutes of wall time, and the whole
   CI 21.5 minutes and 102.2 CPU minutes on 8 cores: within 20, 30 and 180. The read decks took 11 to 12
   CPU minutes there against 15.9 to 21.2 in the hand runs above on a machine shared with other runs,
   so the lane's CPU time depends on the load beside it by about that much.

Read decks split by symbols
   Two read decks at once, each on half of the 256 compared symbols after its own warm-up of 16
   symbols on the symbols sent just before them, brought the tt lane to 24.7 minutes of wall time and
   39.5 CPU minutes, but moved slicer eyes by up to 2.4 mV and the smallest by 1.4 mV against one
   deck (hand runs, schematic). A deck that starts cold has its strobe clocks about 1 ps off at its
   first compared symbol, settling with a time constant of about 1 ns, and there its summer outputs
   differ from a longer run's by up to 12 mV on the same symbols. The first deck, and the single deck
   of the lane, measure their first symbols so too. The outputs still differed by up to 0.9 mV in the
   last quarter of the second deck's symbols, and a warm-up of 48 symbols on it left two eyes 1.0 and
   1.3 mV off. The lane keeps one read deck, and ``--read-decks 2`` runs two.

Aggressor patterns
   The aggressors carried PRBS7 from other seeds, which is the victim's own sequence moved in time,
   so their crosstalk was correlated with the victim's pattern on both paths. They now carry PRBS11
   from two seeds.

Lane time points
   The tt lane took 18.7 CPU minutes, at 2.5 ps a time point on average against a 5 ps limit. Every
   corner of a PWL or PULSE source is a breakpoint, where ngspice cuts the next step to a tenth and
   the integration order to one, and the lane's sources had nine distinct edge instants a UI. Every
   bench edge now starts 100 ps or 37.5 ps past a UI boundary and lasts 25 ps (the transmitter's data
   62.5 ps after its clock, the write aggressors on the clock grid, the read stream 100 ps later), and
   the lane uses the KLU solver. A 6 ns slice of the lane fell from 164 to 114 CPU seconds, and the
   whole tt lane to 13.2 minutes with zero errors on both paths. Sources without breakpoints (B
   sources with a PWL table) gave even fewer time points but stopped the solver at the transmitter's
   clock buffer and data inputs, so they were dropped.

Block benches at the nominal corner
   Every block bench set ``.param vdd=0.7 vddq=0.7 rfactor=1 cfactor=1`` as a default for hand runs.
   The sign-off tool puts the corner's header ahead of the deck, and a later ``.param`` wins in
   ngspice, so every block bench ran at 0.7 V with nominal resistors and capacitors at ss and ff,
   with only the models and temperature of the corner. The lane and the code search were not
   affected, since they put the header last. The defaults are gone, ``tests/test_benches.py`` keeps
   them out, and the block figures at ss and ff were measured again.

Logic and model
---------------

Trims stored under the wrong pass
   The store pulse left ``train_seq`` one clock after the step had moved on, so each calibration
   pass's trims were filed under the next pass, and the zero-code trims held the results of the
   pass at code -32, about 5 mV off on every slicer. The pass is now registered with the store pulse.

A checker passing a dead phase
   A stream of zeros satisfies the PRBS7 recurrence, so a phase stuck at level 0 looked clean. In the
   model the far end's PRBS registers did not advance (a copy by reference under Verilator), and
   training passed on constant data. A word of zeros now counts as an error, and the model works out
   each next PRBS state explicitly.

Coarse centring on whole coarse steps
   The burst of levels 0 and 3 is open over nearly the whole UI, and only about one 22 ps coarse step
   a UI fails, so runs were cut at the range ends, some slices passed everywhere, and one slice put
   its phases on different symbols. The scan now takes half coarse steps and prefers runs closed by
   errors on both sides.

Outer levels outside the reference range
   At tt the sampled level 0 lies about 3 codes above the bottom of rx_vref's range, and at ss about
   20 mV below it. The level estimate clamped at zero, the low DFE weight ran to 31, and fine
   centring failed. The error summer now reaches levels 0 and 3 through its threshold DAC at +-128,
   and the outer data summers sit at +-64.

Settling shorter than the pipeline
   A trim change reaches offset_cal about 9 words later (deserialiser, word pairing, three FIFO
   entries), and a settling time of 8 words let steps see stale decisions. Calibration and the checks
   now settle for 12 words.

Simulator traps
   A zero-delay forked reset release at time 0 kept Verilator from converging; the release skew now
   lives in the divider. In Icarus, clocks that start after a reset given only as an initial value
   leave flops unknown, so the benches drive reset low at 1 ps. An unoptimised build ran 27 s a case;
   light optimisation of the evaluation code brings that to 5 to 10 s.

Trims for a lane without mismatch
   The model bench trained slice 0 with its drawn mismatch, which gave the lower even slicer a trim
   of +12 codes, about 14 mV at the pad, to cancel model offsets that the transistor lane does not
   have. The model bench now trains slice 0 without mismatch and the other slices with theirs.

Model eye against the lane
   Attempt 1. The model's eye for slice 0 was 263.6 mV at tt and 183.4 mV at ss at the summer
   outputs, against hand-run lanes' 178.2 and 122.0 mV on the same trained codes: 48 and 50 % high,
   against the 20 % row. Fitting the lane's own samples and replaying its pad waveform into the
   transistor receiver found four causes. The model's pulse was the summer output divided by a
   secant gain of 4.97, so its main cursor was 81.7 mV against 74.5 mV when linearised, it peaked
   9 ps late, and each summer's compression at its own codes and DFE current was missing. The model
   channel had no aggressors, about 10 % of the eye. The strobe crosses at its pads 287 ps after its
   source edge, not at the data's 304 ps step delay. The model measured its eye over 2048 symbols a
   phase, the lane over 128. A model with the pulses summed at the receiver input, the eye taken
   through each summer's DC transfer at its trained codes, both PRBS11 aggressors, the strobe line's
   own delay and 128-symbol eyes came within 2.1 % of the tt lane and 6.7 % of the ss lane on the
   earlier codes files. But the codes trained on it put both sampling delays about 17 ps later,
   where the transistor lanes' smallest eyes were 167.5 mV at tt and 89.8 mV at ss, with 2 read
   errors in 260 symbols at ss; it was taken back out.

   Attempt 2. The transistor slicer decided 13 ps (tt) and 20 ps (ss) later than that model
   assumed, from two causes. The StrongARM decides on its summer output 6.7, 8.8 and 4.3 ps after
   its clock crosses half the supply at tt, ss and ff (a preamp, two summers and a clocked slicer
   with the pad step swept against the clock; 9.5 ps at ss with the slice's own strobe clock), and
   the model decided at the crossing. And the clock in the slice comes 8.4, 11.4 and 7.3 ps later
   than the strobe bench's table says: at ss 7.4 ps of it is the bench's inverter stand-ins for the
   clock loads, where in the slice each clock drives four slicers and four deserialisers, and about
   1.9 ps the model's 5 ps step. The pad-to-summer delay was already in the model's pulse. The model
   now decides at the clock plus the aperture, still takes its eye at the clock's crossing as the
   lane does, and adds to every strobe code the slice's delay less the bench's, from a strobe deck
   with the lane's strobe drive, lines, divider and real clock loads; that deck puts the model's
   clock within 1.5 ps of the lanes' at tt and ss. On the model's own trained codes (hand runs of
   ``python3 -m escarp.model`` and the lane with ``--codes`` from them, schematic lane) the model's
   smallest eye is 179.0, 138.3 and 208.3 mV against the lane's 168.8, 123.8 and 177.8 mV at tt,
   ss and ff: 6.1, 11.7 and 17.1 %, with no read errors at any corner. The ff model clock is still
   3.8 ps later than the lane's: 1.3 ps because the correction is measured at one code and not at
   the trained one, and 2.5 ps not explained. In the CI run of fa28b8d, with the offset calibration
   at the operating codes, the model's smallest eye is 137.1, 122.1 and 170.2 mV against the
   lane's 162.3, 123.0 and 170.8 mV: 15.5, 0.7 and 0.4 %.

Each summer at its own operating code (open)
   The model takes one pad-referred pulse and the middle summer's DFE step for all eight summers,
   and each DAC as a line of its average step. We tried a model with five kinds of summer at
   threshold codes -128, -64, 0, 64 and 128, each with its own transfer at every DFE level, its
   small-signal pulse at its crossing and its DFE time constant from a summers deck on the read
   path, and each DAC as its curve over every code from ``escarp/summer.py``. Its thresholds missed
   the transfer deck's crossings by at most 2.5 mV at ss. But on its trained codes the ss lane's
   smallest eye fell to 92.1 mV (o2), where the CI of fa28b8d had 123.0 mV on the codes of the
   present model, and slicer by slicer the model was up to 41.9 % high (o2 130.7 against 92.1 mV;
   hand runs of that model bench at ss and of the lane with ``--codes`` from it, schematic, 3 ps
   steps, 0 read errors in 260 symbols). On the second channel realisation
   (``benches/channel_second.sp``, the same 7.0 dB at 4 GHz with two thirds of its loss in the
   dielectric) the worst slicer was 33.3 % high (o2 171.5 against 128.7 mV), and the model was the
   larger at every slicer but one on both channels. That model bench also took 685 CPU seconds at
   ss, 880 at tt and 1058 at ff, against the 4 minutes aimed at, with the strobe decks about 340 s
   of it. The cause of the outer slicers' error is not found, so the per-kind model was set aside
   and the present model stays. The lane now prints each slicer's model eye against the same
   slicer's lane eye (``model_eye_error_SLICER_pct`` and ``model_eye_error_worst_slicer_pct``)
   beside the smallest-eye figure that the row reads.

Margin share at the trained codes (open)
   Each data slicer's margin is to be at least 40 % of its eye height; three attempts so far.
   Attempt 1: on the codes of the first model (CI of d0d73d2, schematic lane) the lower even slicer
   kept 21 % at tt and 20 % at ff and the least at ss was 34 %, since the thresholds were placed on
   the model's eye, which sat 42 to 70 % above the lane's. Attempt 2: on the codes of the model with
   the slicer's aperture and the slice's strobe delay (hand runs) the least shares are 0.394 at tt,
   0.437 at ss and 0.336 at ff, o2 at tt and ff; there o2's share shrinks from 0.47 to 0.39 as the
   instant moves towards the clock, which points at the eye's asymmetry in time more than at a
   threshold placed off its centre. Attempt 3: with the offset calibration at the operating codes
   added, the CI run of fa28b8d keeps 0.306, 0.275 and 0.328 at tt, ss and ff, the lower slicers of
   a phase each time (e0 53.7 of 175.4 mV at tt, o0 35.2 of 127.9 mV at ss), on codes from a
   training whose DFE weights spread as the note below says.

DFE weights spread by training (open)
   The sign-sign LMS loop leaves the DFE weights of one byte spread over 19 to 25 codes at tt (the
   logic bench's typical case and the model bench, both before and after the calibration's change
   under Offset calibration), where the pulse response is the same for every slice. In the model
   bench at tt after that change slice 0's middle even weight came out 19, against 23 in a hand run
   of the model bench before it, and that summer's eye in the model was 137.1 mV, against 203.6 mV
   in a model bench run before the change. The loop's last gear and its vote count set how far a
   weight wanders; they are not changed yet.

Model eye counted by words
   The model counted its eye samples by words, so moving the clock by 11 ps left one phase with 127
   samples and the model bench stopped. The eye is now taken over 128 samples of each slicer.

Strobe training on a dirty centre
   With both aggressors in the model above, training at the ss parameters ended failed (status 97) in
   slice 3, whose strobe skew is 30 ps: its coarse scan had two clean runs on the burst almost
   equally far from the middle of the range, it took the earlier one at about 300 ps, and the odd
   phase's centre there, clean on the burst of levels 0 and 3, showed errors on the data after the
   DFE was trained. Fine centring now seeks the nearest clean code within one coarse step above and
   then below a centre with errors and walks from there; a centre with no clean code within that
   reach still fails with its cause (``tb/tb_strobe_train.sv`` has both).

Word alignment lost on one marker symbol
   The byte's training on the model at ss, with the model's parameters from block benches at doubled
   wire loads (``tests/cases/model_params_ss_doubled.txt``), ended failed at word alignment (status
   c4, the verify window) on the RTL before the vernier steps, in the byte bench run as the model
   bench runs it (``+case=typical +ideal_slice=0``). Slice 7 had centred on the eye one UI before the
   others' (about 300 ps against 365 to 420 ps), so its slip was 15 where theirs were 12 and 14, and
   every slice found the marker in the same word with no word delay. In the second frame of the
   verify window slice 7 read the marker's first symbol, the level 3 after the frame's 112 symbols
   of level 0, as level 2 (40454053 for 40454051), so the window saw the marker in seven slices and
   failed. The placing was right and 256 words read without an error after it. With the aligner
   below, the same run trains, and slice 7 loses that symbol in 2 of the 4 verify frames. The
   aligner now takes a delivered word as the marker with up to two wrong symbols, as any other 16
   symbols of the frame differ from it in six or more, and wants the marker in every slice at once
   in each of four frames. It also delays every slice by a spare word beyond the latest arrival, so
   that a search at wake can move a slice across a word boundary by changing slip and delay
   together. Arrivals over three words leave the earliest slice no spare word above it, which the
   gearbox's three delay words can't give, and arrivals over four fail with cause 3.
   ``tb/tb_word_align.sv`` sends two and three wrong symbols in every second marker of one
   slice; two pass and three fail with the verify cause. The gearbox's search still matches the
   marker exactly, so a slice that loses a symbol in every frame fails with cause 2. The logic bench
   trains on that parameter file (case slow_doubled) and on lanes spread over most of a UI (case
   lanes_most_of_ui, trained sampling delays 105.2 ps apart); on today's RTL both pass with the old
   aligner too, so the unit bench is the check that holds the fault. All runs here are of the model.

Refill shorter than the aligned pipeline
   With the spare word, the logic bench's case of lanes spread over 0 to 110 ps put seven slices at
   two words of delay and the read latency at 10 words, and training failed at the PRBS check (status
   e3), although 256 words read without an error after it. The checkers were cleared for 8 words
   after the far end changed to the PRBS, so the last words of the marker frame reached them. They
   are now cleared for 16 words, which covers all three words of the gearbox's delay. The logic bench
   (``python3 -m escarp.logic``, model) then passes its six cases with no failure, and training at
   tt takes 14.990 us.

Model bench CPU time (open)
   The block benches took about 12.6 CPU minutes a corner against the 5-minute budget, 8.3 of them
   in the strobe bench. Coarser DC sweeps (16 times the benches' step), a reference sweep at its end
   codes, coarser transient steps in the slicer, DFE loop and divider benches, the strobe's scan plan
   cut to the codes the model reads at 5 ps steps, and its fine curve read at 9 codes and
   interpolated (no code moves by more than 0.31 ps against the full bench at 2 ps, tt and ss) took
   the strobe plan from 53 windows to 30. The strobe deck and the aperture deck of the note above
   add about 100 CPU seconds. Hand runs took 420, 389 and 561 CPU seconds at tt, ss and ff on a
   lightly loaded machine (rx_strobe 139 to 226, read path decks 98 to 135, preamp 36 to 70,
   training 42 to 60), 509 and 444 under load: 6.5 to 9.4 minutes against 5. In the CI run of
   fa28b8d the bench took 440.5, 404.8 and 477.1 CPU seconds at tt, ss and ff.

   A hand run of 2b97621 at tt took 708.6 CPU seconds beside other runs. The model now takes the
   summer's and preamp's figures from decks of its own under their benches' netlists (a few pad
   sweeps on source stepping), scans the strobe table in 15 windows of 1.5 ns with each phase on
   codes of its own, builds the byte bench without loop unrolling, runs the read path at 2 ps steps,
   the strobe deck over 36 symbols, the aperture sweep at 1 ps toggles, the DFE loop bench at 4 ps
   and the driver bench up to its held levels. A hand run at tt before the driver cut took 413.7 CPU
   seconds (strobe 109.4, read-path decks 133.5, training 74.5, DFE loop 24.6), against 240. The
   proofs at tt and ss (``python3 -m escarp.model --proof``, schematic) keep the summer's and
   preamp's figures within 0.012 %, the pulse within 0.10 mV of its 58 and 65 mV peak, the strobe
   table within 1.08 ps of the full bench once the middle code's delay is taken out (0.76 ps before
   these cuts at tt), the strobe deck within 0.25 ps and the aperture within 0.25 ps. At 10 ps steps
   the strobe cut read up to 10.9 ps later than at 5 ps and found no wake edge, so it stays at 5 ps.

   Third round. Hand runs of ``python3 -m escarp.model --corner X`` (schematic), each beside a run
   of 445865c at the same corner and counting the user and system time of every child, took 185.6,
   163.4 and 200.4 CPU seconds at tt, ss and ff on 445865c and 170.8, 145.5 and 185.2 on a60c61c,
   against 240. At tt, before and after: rx_strobe 48.7 and 44.7, strobe deck 25.9 and 28.5, byte
   bench build 31.6 and 26.7 and run 7.6 and 7.6, aperture deck 17.3 and 13.7, DFE loop 14.1 and
   13.5, read path 10.7 and 12.0, preamp deck 8.9 and 6.8, summer transfers 7.0 and 4.8, summer
   deck 3.6 and 1.9, slicer 4.4 and 4.1, divider 3.7 and 4.0, driver 2.0 and 2.4. A deck left as it
   was took up to 15 % more or less in one run than in the other, and 445865c at ss took 173.0 CPU
   seconds in one run and 256.4 in another an hour and a half later on the same machine (8 virtual
   cores shared with other runs), so ngspice's iteration counts, which do not move from run to run,
   show each cut:

   - the byte bench's C++ as one translation unit, 24.0 CPU seconds to build in place of 28.0, and
     without Verilator's comments, 9.0 MB in place of 13.1 and about 1.5 seconds less, with the
     same training output;
   - the aperture sweep up to 10 ps in place of 16: 17 clock periods in place of 23 and 10,483
     iterations in place of 12,844 at tt, with the same sampling instant at tt, ss and ff;
   - the strobe cut's fine curve at codes 0, 7, 16, 24 and 31: 13 windows in place of 15 and 28,757
     iterations in place of 31,940 at tt; the proofs put the curve within 0.85 and 0.54 ps of the
     full bench at tt and ss, where every fourth code was within 0.60 ps at tt, and leave the rest
     of the table within 0.76 and 1.08 ps of it from the middle code, as before;
   - the preamp deck's shift and trim sweeps and the summer deck's sweeps each about its own
     crossing on the same grid: 711 points in place of 1,447 and 194 in place of 603, every figure
     within 6e-6 of the earlier decks' at tt, ss and ff;
   - the summer transfers as a deck for each preamp, with a copy of each of its summers at each DFE
     level: three decks of about 285 iterations in place of one of 1,868, and every eye and margin
     within 0.03 mV at tt, ss and ff on the same samples and codes. This also takes the B sources
     that set the DFE levels off the summers' inputs;
   - the slicer bench up to its third decision: 1,086 time points in place of 1,728, the same delay.

   The proofs at tt and ss (``python3 -m escarp.model --proof --reuse``, schematic, a60c61c) keep
   the other figures where they were: summer and preamp within 0.012 %, the pulse within 0.10 mV,
   the strobe deck within 0.25 ps and the aperture within 0.25 ps. Against 445865c, the strobe table
   moved by at most 0.084 ps and its fine curve by 0.025 of its span (0.85 ps at tt), and no other
   parameter by more than 7e-6 of its value. The byte trained at every corner (status f0 in 14.94, 14.22 and 16.25 us), on
   references within 2 codes of 445865c's, the same strobe codes at tt and ss and within 2 fine
   codes at ff, and DFE weights within 3 codes, the LMS loop's spread (pending row
   dfe_weight_spread): with it the smallest margin at the ss summer outputs went from 42.9 to 28.6
   mV (e2) and the smallest eye from 113.0 to 107.1 mV. The bench now prints each read-path deck and
   the byte bench's build and run apart, and counts system time beside user time, as the lane does.

   Tried and dropped:

   - the DFE loop bench's operating point by source stepping alone, or by 10 or 30 gmin steps: 1,751
     to 2,832 iterations in place of 4,313 at tt, but the loop time at ss moved from 60.71 to
     60.43 ps (another start state of its latches) and at ff the operating point failed, as did
     ngspice's transient operating point alone at tt; the bench keeps ngspice's default, which
     spends about 9 of its 13 CPU seconds at tt on the operating point;
   - the strobe cut at reltol 2e-3, which its 5 ps steps hold to the same iterations (delays within
     0.006 ps), and with gear integration, 29,552 iterations and no wake edge found;
   - the strobe deck from an operating point with its supplies up: gmin stepping, source stepping
     and ngspice's transient operating point all failed;
   - each clock's four slicers and four deserialisers in the strobe deck as one instance of m=4:
     it halved the deck's time, but ngspice did not multiply the devices inside the subcircuits
     (the clock rose in 9.1 ps against 16.8 and came 30.7 ps after its pad against 35.3 at tt), so
     they stay copies;
   - the byte bench's one unit at -O1 (21.8 CPU seconds to compile against 14.4 at -Og), at -Og
     with less inlining (18.9), and its fast and slow parts as two units at -Og and -O0 (15.2).

   Not done: the strobe cut's transient runs 1.0 ns past its last window, whose edges need 0.2 ns
   of it (about 1.5 CPU seconds); the strobe deck keeps its 36 symbols, already 0.25 ps from the
   48-symbol deck at ss; the read path keeps its 2 ps steps, 0.10 mV from 1 ps. The bench has not
   run under CI's load since.

   In the fresh-clone CI run of ecc498c, with the slicer, DFE loop and aperture decks clocked through
   the slice's driver, the bench took 256.4 / 231.1 / 244.3 CPU seconds at tt / ss / ff against 240,
   where hand runs on a lighter machine had taken 235.1 / 211.9 / 207.4; the driver's decks cost about
   60 of them (the DFE loop cut's operating point alone about 24 at ss). In the CI run of 7be763b,
   with the aperture sweep from -6 to 10 ps, it took 246.4 / 227.3 / 227.1: still over 240 at tt.

Word alignment at ss with doubled wire loads
   The byte's training on the model at ss, with block benches in the doubled view, ended failed at
   word alignment (status c4, the verify window) in the lane run of ``python3 -m escarp.margins``
   (``build/margins/ss_doubled``), although every slice read 256 words without an error after it and
   slice 0's codes were sane. The same training on the estimated benches at ss passed with the same
   choice of a coarse code three cells lower on slice 7. The margins table therefore runs the lane on
   slice 0's codes as the failed training left them, and says so. The lane bench under sign-off stops
   at that failure, so its ss rows cannot pass until the alignment is fixed.

Model bench at the crossings
   ``make crossed`` now runs the model bench at each crossing (``python3 -m escarp.model --corner ss
   --crossing 'ss cold'``). A first run of commit f46ca1e trained the byte at ff hot with a low supply
   and at ss with fast passives (status f0 at both, 14.9 and 14.6 us, 179 and 180 CPU seconds), and
   stopped at ss cold and at ff with slow passives on the strobe deck's settling check ('the strobe
   deck's clocks move by more than 3 ps over its last edges'). There the clocks start later after the
   deck's cold start: over 36 symbols the even clock's delay from its pad crossing ran 108.0, 98.6,
   94.3, 92.1, 90.9, 90.3, 90.1 and 90.0 ps at ss cold, about halving the rest each edge, and moved by
   5.8 ps over the last 8 edges at ff with slow passives. A strobe deck whose clocks have not settled
   now runs once more over twice the symbols, and fails if they still move.

   With that (commit 0864ac7), ss cold trained (status f0, 14.5 us) and then stopped in the summer transfer deck:
   source stepping alone (``noopiter gminsteps=0``) failed at the pad sweep's first points ('timestep
   too small' at rx_bias's enable node) after about 480 seconds of wall time on a loaded machine. That
   deck also set the other phase's decisions from B sources. It now holds each decision at a level
   behind 1 kohm, one DC sweep a DFE level, on ngspice's own operating-point sequence, which took 14.6
   CPU seconds at ss cold and 13.3 against 10.0 at ss with fast passives, with the eyes there within
   0.003 mV and the threshold error within 0.002 mV of the earlier deck (hand runs of the deck,
   schematic). At ff with slow passives the aperture sweep then found no flip on falling toggles, with
   the behavioural clock of that time; the aperture deck is now clocked through rx_strobe_driver and
   placed by the driver's measured delay. On commit a947ca5, with the slicer and DFE loop benches
   clocked through the driver, the byte trained again at ff hot with a low supply and at ss with fast
   passives (263 and 269 CPU seconds), while at ss cold the model's rx_slicer bench and at ff with slow
   passives its DFE loop bench found no operating point (dynamic and true gmin stepping, source
   stepping and the transient operating point all failed, last at tap15 and at rx_bias's enable
   node). This is open.

Offset calibration
------------------

Slicer offset after trim (open): three attempts
   The row is the worst residual of all eight slicers and eight seeds at the summer output, at
   every code that the byte operates a summer at (offset bench, ``python3 -m escarp.offset``,
   schematic).

   Attempt 1. offset_cal ran its passes at threshold codes +-32 under the calibration short with
   no input difference, so it cancelled the threshold DAC's own output there (34.5 to 36 mV, about
   4.4 trim steps) along with the offset: 37.2, 39.7 and 43.3 mV at tt, ss and ff (CI of d0d73d2),
   12.9, 10.5 and 14.3 mV at the zero code, and a trim range of 4.39 sigma at ff, since the outer
   passes used up about four steps of it.

   Attempt 2. A fifth rx_vref, the calibration reference, drives every preamp's short, so an outer
   pass sees a known input difference: under calibration every reference sat on code 128 and the
   calibration reference 5 steps (4.92 mV at the pad) above or below for +-32. The search keeps
   the last trim that does not flip, which leaves a residual from zero to a whole step on the side
   of the offset, so offset_cal now moves each slicer's threshold code by 4 codes (about half a
   trim step) against its trim's direction while it searches. 13.9, 9.5 and 14.4 mV at tt, ss and
   ff (hand runs, 8 seeds), trim range 6.25 sigma or more.

   Attempt 3. The byte never runs a DAC at +-32: the LMS loop holds the low and high data summers
   at -64 and +64 and the error summers at -128 and +128 for levels 0 and 3, and takes a data DAC
   at 64 to be half an error DAC at 128 at the pad (design review R8). The outer passes now run at
   those codes, with each preamp's own reference D = 10 steps (9.85 mV at the pad; code 64 lands
   at 10.10 to 10.38 mV on the nominal receiver at tt, code 128 at 19.23 to 20.12 mV) from the
   calibration reference, and 2D for the error preamp, and the bench measures every summer at its
   operating codes against that target. With every pass's common mode on code 128: 11.5, 14.9 and
   14.4 mV at tt, ss and ff (hand runs, 8 seeds). The error summers kept a systematic part (mean
   -6.55 mV at -128 and +1.69 mV at +128 at tt, -9.74 and +7.73 mV at ss), because the error
   preamp's gain falls at the common mode of levels 0 and 3; the outer passes now put the
   calibration reference on codes 20 and 236, near the operating common mode, where the nominal
   deck at tt leaves -0.33 and +0.15 mV at the error codes. The CI run of fa28b8d (8 seeds,
   schematic) gives 10.42, 10.47 and 15.46 mV at tt, ss and ff: the zero code 10.42, 8.77 and
   14.36, the data summers at +-64 10.01, 10.47 and 10.84, and the error summers at +-128 10.32,
   8.45 and 15.46 mV, where the common-mode codes 20 and 236 were chosen at tt only.

   What is left at the zero code, 10.4 mV at tt and 14.4 mV at ff, is seed 5's o1: its trim step
   from code 3 to 4 is 16.2 mV, where the steps the searches met run from 4.1 to 10.4 mV (10th to
   90th percentile, median 7.5 mV, about 0.35 of a step in sigma, as the bit sources' mismatch
   gives). A search moved by N leaves between -N and the step less N, so no fixed move centres
   such a step. The next change is a fine pass on the threshold code itself (about 1.1 mV a code at
   the summer output) that stores each summer's residual as a threshold-code offset, or bit sources
   with more fins. Common mode adds 0.12 mV to that slicer (a window with the references on code
   128 read -10.30 mV against -10.42). offset_cal now ends each pass with that vernier (the notes
   below).

Vernier on the threshold code
   offset_cal now follows each trim's search with a search of a signed vernier on the slicer's own
   threshold code, up to 63 codes either way, so the residual is set by a threshold code (0.19 mV at
   the pad near code zero at tt, about 0.9 mV at the summer output) and not by the trim step. The
   half-step nudge of the trim's search is kept, so the vernier starts within about half a step
   either side. In the logic bench (``python3 -m escarp.logic``, model, 64 slicers with the model's
   2.81 mV sigma of offset and 0.5 mV rms of noise a decision) the zero-code residual falls from
   0.507 mV rms at the pad after the trims to 0.208 mV after the verniers at tt, and from 0.541 to
   0.231 mV at ss. Majority votes of three noisy decisions set that floor in the model; the offset
   bench's transistor decks carry no noise. Each pass takes seven more steps, about 0.2 us.

Vernier with the DFE weights on
   With the trained weights on, each slicer's threshold moves by half a DFE step either way when the
   other phase's previous symbol is level 1 or 2, about 10 mV at the pad at weight 23, and the mean
   of the two balances is the threshold without the DFE's ideal term. The threshold DAC compresses
   toward full scale, so a mean of codes is not a mean of thresholds: at code +64 and weight 23 the
   model's DAC at tt balances at codes 138 and 4, whose mean lies 7 codes (1.1 mV at the pad) above
   the balance without the DFE. A sign and magnitude DAC is odd about code zero, so the weights-on
   searches run there, under the zero-code pass's references, and the change they find from the
   zero-code vernier is added to every vernier of that summer. Each phase is searched while the
   other's data slicers hold level 1 and then level 2 at full-scale threshold codes, with their own
   weights at zero so that the searched phase's decisions can't move them, and each search starts
   at 2.5 codes a weight code from zero (the model's DFE step is 4.71 threshold codes at tt and 5.01
   at ss). The model has no offset from the DFE's own sources, so the logic bench shows only that
   the ideal terms cancel: the largest change is 0.92 mV at the pad at tt and 0.68 mV at ss, the
   noise of two searches, and the residual with the weights on 0.231 and 0.220 mV rms. The step
   adds about 1.9 us, and training took 14.94 us at tt and 14.17 us at ss from the release of reset
   (logic bench, model), against 12.59 and 11.69 us in the same bench before the verniers.

Weights left on during a retrain's calibration
   The calibration passes ran with whatever weights the registers held, which on a retrain are the
   last training's, so under the short each threshold moved with the other phase's random
   decisions. This was found by reading; the logic bench trains once from reset, so no run showed
   it. The passes now hold every weight at zero.

Verniers' cost in cells (open)
   Yosys's generic synthesis of the byte (``synth -top escarp_byte -flatten``, not mapped onto the
   kit's cells) grew from 90,847 cells and 16,531 flops to 142,978 cells and 19,417 flops with the
   verniers. Of the 52,100 cells, the eight offset_cal instances take 11,800 more, the change's mean
   and difference 8,600, the vernier registers 9,300, the adders that put each summer's threshold
   code, vernier and change on its port 17,700, and the weights-on codes and flags most of the rest.
   The first two are engine logic that serving the slices from one set of engines would share; the
   registers and port adders stay in every slice unless the registers hold each summer's port code
   with its vernier already added.

Slicer flag at the edge of its range in noise
   The unit bench of offset_cal expected the nudged search to flag a slicer at 14.6 trim steps,
   0.1 step past the range less half a step, with decisions uncertain over 0.8 step. The vernier's
   extra decisions moved the bench's random sequence and the slicer was not flagged. Within the
   noise of that edge either outcome is right, and the bench now checks only that such a slicer
   ends at trim 14 or 15.

Offset bench settling and reading
   With one settling period a vote came 200 ps after a trim change and still carried 0.7 mV of
   settling at ss; two periods leave less than 0.05 mV. Reading the outer codes from the summer
   output instead of bisecting them at the pad missed by up to 4 mV, because the trims shift the
   summer's common mode and the slicer's own offset moves with it, so every code is bisected at
   the pad. Opening the short moves each reference by about 0.04 mV at the pad for about 36 ns.

Offset bench on DC operating points
   The bench no longer runs its passes and windows as transients. Each seed's StrongARMs are
   bisected in one transient of their own, each behind the summer's 6 kohm loads and clocked
   through the slice's last clock buffer with four slicers and four deserialiser pins a clock, at
   two input common modes that span the nominal summers' outputs under every pass with zero and
   full-scale trims (408 and 499 mV at tt). The transient bench had found that the trims move the
   summer's common mode and the slicer's offset with it (up to 4 mV when an outer code was read at
   the summer output), so each decision takes the slicer's threshold on the line through its two
   common modes at the summer's own; it moves by at most 2.1 mV across them at tt. The bench's
   clock rises in 13.9, 20.0 and 11.0 ps (20 to 80 %) at tt, ss and ff against the slice's 16.8,
   23.5 and 13.7 ps; a source edge of 70 ps instead of 25 ps slowed it to 14.5 ps at tt and moved
   no threshold of seed 1 by a bisection step (0.19 mV). The front end (five rx_vref, four
   rx_preamp, eight rx_summer and rx_bias, every device mismatched) runs in one ngspice on pipes for
   each seed, offset_cal in Icarus beside it under ``tb/offset_loop.sv``, one clock a line with the
   byte's votes, settling clocks and nudge, and each new set of codes is one operating point. Each
   slicer decides on the sign of its summer's output less its own threshold. The residual is read
   where that margin crosses zero on a DC sweep of the pads at the final codes. Without mismatch it
   is at most 1.17 mV at tt (an error summer at -128, one vernier code), the threshold DAC's
   placement at +-64 taken out by verniers of -3 and +5 codes.

Slicer offset with the trained DFE weights on (open)
   The row is now read with the trained weights on (tt's, 22 and 23, at every corner, since no
   codes trained at ss or ff are kept), as the mean of the other phase's previous symbol at level 1
   and at level 2, at the summer output. With the trims and verniers found at weight zero, the
   worst slicer keeps 13.79, 13.22 and 14.71 mV at tt, ss and ff (hand runs of
   ``python3 -m escarp.offset --corner X`` on commit 7c96612, 8 seeds, schematic), at the zero code
   13.76, 10.20 and 14.63 mV, with every vernier within 16 codes. The levels' terms are unequal on
   a slicer by up to 27.5 mV (seed 4's o1 at tt: -63.9 mV at level 1 and +36.4 mV at level 2), the
   mismatch of the one-fin DFE pairs and two-fin injectors of design review R33, and their mean is
   what is left. The same seed with the weights at zero keeps at most 1.55 mV at its operating
   codes (the odd error summer at -128), about one vernier code.

   The byte searches every vernier again with the weights on, once with the other phase on each
   level under the zero pass's short, and applies the change of their mean at every code. Searched
   from the pass's own code, each level's vernier has to hold that level's whole DFE term, 30 to 71
   mV at the summer output at tt, up to about 80 codes at 0.9 mV a code, against the vernier's 63:
   61, 55 and 63 of 64 slicers ran to the end of the range at tt, ss and ff (hand runs on commit
   12ce25b, searches at all three pass codes, 8 seeds, schematic). The byte's step therefore starts
   each level's search half the trained weight's DFE step out (DFE_SHIFT_EIGHTHS, 58 codes at weight
   23). The bench runs that step where the byte has it. With a byte that has it (given by
   ``--byte``) the worst slicer keeps 8.64, 9.26 and 10.06 mV at tt, ss and ff with no slicer
   flagged and every vernier within 37 codes (hand runs on commits b24a0d2 at tt and ss and c1e6ac8
   at ff, which measure alike, 8 seeds, schematic).
   What it leaves, up to 4.7 mV on a tt slicer whose two searches agree with its vernier at weight
   zero (seed 1's o1), lies between the short at codes +-58 where the step searches and the open
   pad at code zero where the slicer works.

Offset bench CPU time
   The transient bench took 58 to 70 CPU minutes a corner. An operating point of the mismatched
   front end takes 0.6 to 0.9 CPU seconds, about 75 Newton iterations, with source stepping alone:
   gmin stepping took twice as long, a transient resumed after each code change was no cheaper and
   settled only to 0.05 mV, and node sets from a nominal operating point made the changed codes
   slower still. A pass needs 12 of them (the trim's sign and four bits, the vernier's sign and six
   bits) whatever the votes and settling clocks, and a sweep point after the first costs about a
   tenth of one. A seed takes its slicers' transient (7 to 15 CPU seconds), 36 operating points
   and six sweeps of seven points: 6.9, 5.1 and 6.4 CPU minutes at tt, ss and ff beside the other
   workers (load average 8.5 on 8 cores), against 8 and the 5 aimed at, and 6.2 minutes at tt under
   ``signoff sim``. The byte's weights-on step adds 14 operating points a seed: 8.8, 7.2 and 10.1
   minutes. An operating point with the weights on took no more iterations than one without (81 a
   point at ff), so the step's share at ff is mostly the machine's load, which moves a run's CPU
   time by a quarter.

   Where a seed's time goes, from seed 1 of a hand run at tt on commit 2b97621 whose command log
   was replayed in ngspice with each command's CPU time (schematic, load average about 8): 50
   operating points of about 75 Newton iterations each took 46.5 CPU seconds, the six window sweeps
   of about 101 iterations 11.4 seconds, and the StrongARMs' transient 11.6 seconds (1268 time
   points, 4636 iterations, 8.9 seconds of them in device evaluation). offset_cal in Icarus (750
   clocks) and the bench's own Python took under a second a seed. The nominal references and
   operating points took 11.6 seconds at ff.

   These were tried on that seed's points and gave no saving. KLU in the front end took 6 to 8 %
   more CPU than the default solver in alternating runs of the same twelve points. A point
   continued from the last one's solution, each point a step of one DC sweep of an idle source
   paused and resumed with the codes altered between steps, converged in about 18 iterations for 12
   of the seed's 50 code changes (the vernier's three low bits and the trim's last bit) and for
   the others failed after 50 iterations and took about 128 more of source stepping. Turning a DAC
   bit off leaves the node between its source and its switch held only by leakage, and Newton from
   the on state overshoots it. Ramping the changed codes in eight steps stopped source stepping
   itself at a gate level of 0.26 V. A new analysis does not start from the last solution, and the
   first point of a DC analysis took about 176 iterations against an op's 75. A reltol of 1e-2 took
   68 iterations a point, 16 fixed source steps 70 and gmin stepping more, and each moved the
   outputs by about 3 uV, as much as the margin of a marginal vote. A 10 ps largest step stopped the
   StrongARM transient with 'timestep too small' at 240 ps.

   The four DFE pair gates on each data slicer output share every terminal, and one device of m=4
   in their place took the transient of tt seed 1 to 9.6 and 10.4 CPU seconds against 11.7 and
   12.7 in alternating runs, with the same bounds. In hand runs of ``python3 -m escarp.offset
   --corner X --jobs 1`` (8 seeds, schematic) it kept every code and offset at tt and ss, 485.8
   and 386.7 CPU seconds against 522.6 and 388.3 for the unchanged bench on commit 2b97621. At ff
   it took 524.7 against 704.6, but seeds 6 and 8 then stopped at 5 ps where 1 and 7 had, so those
   four seeds ran on the other step and 11 slicers ended on other codes (up to 1.3 mV), with the
   worst offset the same 5.62 mV. It was taken out again. Beside the other workers a run's CPU time
   moves by a quarter, as the tt run of an unchanged front end with KLU showed (607.1 seconds).

   At ff, seeds 1, 3, 5 and 7 stop at 5 ps with 'timestep too small' between 0.75 and 3.26 ns,
   reported at clock_in_even or clock_in_odd after singular matrices at the DFE gates' internal
   drain nodes, and run again at 2 ps: about 30 CPU seconds a seed against 10. Both clock_in nets
   lack their 0.15 fF load. With it, seed 1 ran through at 5 ps but 6 of its 16 bounds moved by a
   bisection step (0.19 mV) from the 2 ps run, and seed 2 then stopped at 1.38 ns. The load was
   therefore not added.

   In the fresh-clone CI run of ecc498c the bench took 5.8 / 5.3 / 6.9 CPU minutes at tt / ss / ff,
   within 8, with the threshold DAC degenerated and the StrongARMs clocked through rx_strobe_driver,
   whose output carries the 0.15 fF that the copy lacked; clock_in, the driver's input, still has
   none. A hand run of that bench at ss (commit ae7fd2b) took 5.7 CPU minutes beside other runs,
   against 6.5 for 2b97621, so the load beside it, not only the circuit, moved the CI figures.

Error DAC calibrated at the wrong common mode
   With every reference on code 128 during calibration, the error DAC, used at the common mode of
   levels 0 and 3, kept -1.14 mV at the pad at tt and -2.16 mV at ss from the preamp's gain
   falling there. The outer passes now sit near the operating common mode.

Packed port index in Icarus
   Icarus rejected ``code[i][7:0]`` on a packed two-dimensional port inside an ``always_comb``
   loop, and the first runs of the offset bench stopped on it; the word is copied into a local
   variable first.

Measurement code
----------------

ngspice wrdata without a single time column
   Without ``wr_singlescale`` ngspice repeats the time column before every vector. The reader
   rejects repeated column names and a first column not named ``time``, so such a file fails
   instead of being misread.

Empty waveform files
   numpy's text reader only warns on a file with a header and no data. The reader counts the data
   rows itself and raises on none.

A params: section read as a port
   With ``params: wire_factor=2`` on the summer's and slicer's ``.subckt`` lines, the port readers of
   the read-path deck and the offset bench took ``params:`` for a last port, which no net maps, so
   the model's read-path deck would stop at its summer instance. Both readers now stop at
   ``params:``. The lane at ss that first met it was stopped before that step and run again.

Operating points of the summer's DAC curves
   Every operating point of ``escarp/summer.py`` started from zero node voltages ran direct Newton
   past its limit and then gmin stepping, 260 to 420 iterations a point, and a nominal run at ss
   took 235 CPU seconds. Each band of codes of one sign or DFE level now starts from the node
   voltages of a full operating point at its top code, given as nodesets. Leaving the rail-to-rail
   nets out of the nodesets made every point fall back again. With the larger DAC sources most
   threshold codes still fall back, and a run takes 120 to 150 CPU seconds at ss.
