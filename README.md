# ESCARP

ESCARP is the data slice of a GPU controller's graphics-memory PHY. It sends and receives Gray-coded
PAM4 at 8 GBd (16 Gb/s per pin) on one single-ended DQ pin with a differential forwarded strobe, on the
ASAP7 predictive FinFET kit at 0.7 V for core and VDDQ. Every block of the data path is a hand-written
transistor subcircuit for ngspice.

The transmitter serialises four 2 GHz quarter-rate streams into a segmented pseudo-open-drain driver
of three 144 ohm segments. The receiver terminates the pin 48 ohm to VDDQ and gives each of its three
data thresholds, and the error slicer, a reference and a preamp of its own, so that every summer
works around its own zero. Each half-rate phase of the 4 GHz strobe has three data slicers and one
error slicer behind current-steering summers, and its own sampling delay of ten thermometer-coded
coarse cells under a 5-bit fine trim, held by static codes.

What sets the slice apart is its direct one-tap DFE. The three data slicers of one phase steer
current in all four summers of the other phase, and every summer carries its own trained weight, so
each threshold is moved by its own share of the first post-cursor without speculative slicers. The
loop closes from strobe edge to settled summer output in 62.7 ps of the 125 ps UI at ss with the
latch outputs loaded as in the slice and the slicer clocked through the slice's own clock driver
(`benches/dfe_loop.sp`, schematic, hand run of 287bd2e).

```
 write path
 4 x 2 GHz phases -> tx_clkbuf -+
 RTL 16:4 (MSB, LSB) -> tx_ser4 x2 -> tx_predrv x3 -> tx_driver x3 (144 ohm each) -> pad == channel == DRAM load 48 ohm

 read path
 bench POD driver 48 ohm == channel == pad -+- rx_term 48 ohm to VDDQ
                                            +- rx_preamp x4, each against its own rx_vref (low, middle, high, error)
                                                 -> rx_summer x4 -> rx_slicer x4 -> rx_deser4 x4  (even)
                                                 -> rx_summer x4 -> rx_slicer x4 -> rx_deser4 x4  (odd)
 strobe pair == lines == pads -> rx_strobe (termination, CML, CML-to-CMOS, sampling delay a phase) -> clk_even, clk_odd -> rx_clkdiv -> 1 GHz
 DFE: the three data slicers of one phase steer the DFE pairs of the other phase's summers
```

## Results

Figures from the schematic (every block in transistors, pre-layout) unless a row says otherwise, with
the slicer bank at twice its estimated wire loads, the view that is signed off. Each names the run
that made it. The lane bench (`python3 -m escarp.lane`, `make lane CORNER=...`) first trains the byte
on the model with the real logic at its corner, and then runs the transistor deck on slice 0's
trained codes; nothing from a hand search is left in it. The lane, model, offset, summer and block
figures below come from the sign-off run (`signoff run signoff/escarp.toml`) of a CI run on a clean
clone of commit 7be763b unless the row names another run.

| Figure | Value | Specification | Run |
|---|---|---|---|
| Write path PRBS7 symbol errors, tt / ss / ff | 0 of 256 / 0 of 256 / 0 of 256 symbols | 0 | lane, tt, ss and ff |
| Read path PRBS7 symbol errors, tt / ss / ff, codes trained on the model at each corner | 0 of 268 / 0 of 260 / 0 of 268 symbols | 0 | lane, tt, ss and ff |
| Smallest read eye at the summer outputs, at the slicer's decision instant, tt / ss / ff | 118.4 mV, 0.42 UI / 87.3 mV, 0.40 UI / 131.8 mV, 0.45 UI | 40 mV and 0.30 UI at ss | lane, tt, ss and ff |
| Smallest slicer decision margin, and the least share of a slicer's own eye, tt / ss / ff | 47.0 mV, 32 % / 12.5 mV, 12 % (o0) / 46.3 mV, 28 % | positive; 40 % of the eye (unmet) | lane, tt, ss and ff |
| Model's smallest eye at the summer outputs against the lane's, tt / ss / ff | 128.1 / 102.4 / 161.0 mV: 8.2 / 17.2 / 22.1 %; slicer by slicer at worst 29.0 (e0) / 29.6 (o0) / 23.7 (o2) % | within 20 % at ss (smallest eye) | model bench (model) and lane |
| Energy, transmit plus receive, tt / ss / ff | 0.58 / 0.47 / 0.75 pJ/bit | 1.5 pJ/bit at tt | lane, tt, ss and ff |
| Write eye at the DRAM load after its first DFE tap, tt / ss / ff | 26.0 / 12.5 / 38.4 mV | none | lane, tt, ss and ff |
| Lane CPU time a corner, user and system time of every child: training on the model, the write deck beside it and the read deck after it, 3 ps steps, beside the other sign-off runs on 8 cores | 17.7 / 16.4 / 17.8 minutes (the model 4.1 / 3.8 / 3.9, the decks 13.6 / 12.6 / 13.9), 18.1 / 16.7 / 18.1 minutes of wall time | 20 minutes (unmet in the CI run of 33f2eec) | lane, tt, ss and ff |
| Model bench CPU time, tt / ss / ff | 246.4 / 227.3 / 227.1 CPU seconds, user and system time of every child (256.4 / 231.1 / 244.3 in the CI run of ecc498c, before the aperture sweep's cut) | 4 minutes (unmet at tt, and at every corner in the CI run of 33f2eec) | model bench |
| Slicer offset after calibration, worst of 8 seeds and all eight slicers, at the summer output with the trained DFE weights on, tt / ss / ff | 4.79 / 7.22 / 5.56 mV (1.36 / 1.68 / 1.44 mV at the pad); at the zero code 4.79 / 2.79 / 4.56 mV | 10 mV | offset bench, tt, ss and ff |
| Offset bench: seeds, sigma on one fin, trim range in measured sigma, tt / ss / ff | 8 seeds, 10 mV; 4.82 / 5.81 / 3.91 sigma | at least 8, 10 mV; 4.5 sigma (unmet at ff) | offset bench |
| Offset bench CPU time, tt / ss / ff | 5.8 / 5.4 / 6.8 minutes (349 / 322 / 405 s) | 8 minutes (unmet in the CI run of 33f2eec) | offset bench |
| Summer trim DAC over every code, nominal and 8 seeds: backward steps, least sum node at full code, tt / ss / ff | 0 / 0 / 0; 222.0 / 215.8 / 225.7 mV | 0; 150 mV | summer_trim bench |
| Summer DFE weight DAC at each DFE level, nominal and 8 seeds, ss: backward steps, least sum node | 0, 198.9 mV (hand run, and again in a hand run of 6a13665) | 0; 150 mV | summer bench |
| Summer threshold DAC over every code, nominal and 8 seeds, tt / ss / ff: backward steps, least sum node at full code, least drain-source voltage of a bit source that is on (of a copy source) | 0 / 0 / 0; 217.5 / 211.4 / 219.7 mV; 155.9 / 139.9 / 158.3 mV (214.3 / 163.7 / 243.1 mV) | 0; 150 mV | `make summer-curves` (`--dacs threshold`), hand runs of a331856 |
| Summer time constant, ss | 7.58 ps | budget 12 ps | rx_summer bench |
| DFE loop, strobe edge to settled summer output, ss | 62.7 ps | budget 90 ps | dfe_loop bench (hand run of 287bd2e) |
| Slicer decision at 20 mV overdrive, ss | 23.1 ps | budget 40 ps | rx_slicer bench (hand run of 287bd2e) |
| Driver level-mismatch ratio, tt / ss / ff | 0.998 / 0.997 / 0.998 | 0.90 | driver bench (CI of fa28b8d) |
| Preamp times summer gain around the low, middle and high thresholds, ss | 3.42 / 3.58 / 3.19 | budget 2.5 | rx_preamp bench (hand run, `signoff sim`) |
| Preamp bandwidth into its two summers, ss | 15.7 GHz | budget 12 GHz | rx_preamp bench (hand run, `signoff sim`) |
| Sampling delay range of each phase, tt / ss / ff | 277.7 / 353.4 / 238.2 ps | 210 ps | rx_strobe bench (earlier hand runs, estimated loads) |
| Largest fine step of the sampling delay, tt / ss / ff; backward steps | 1.46 / 1.64 / 1.74 ps; none | 2 ps, none | rx_strobe bench (earlier hand runs, estimated loads) |
| Channel insertion loss at 4 GHz, 48 ohm ports, bench channel and second realisation | 7.00 dB and 7.00 dB | 7 dB | channel_ac bench (channel model) |
| Byte logic bench: failed checks, cases | 0 failures in 6 cases (tt and ss parameters, ss parameters from the doubled wire loads, slices spread over most of a UI, strobe half a UI off, an offset beyond the trim range that fails cleanly) | 0, at least 4 | logic bench (model) |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test |
| Training of the byte from reset, tt / ss / ff | 14.8 / 14.1 / 15.9 us (estimate, 0.5 mV rms noise and 0.5 ps rms jitter) | 20 us (stretch) | model bench (model) |

All three lanes ran through at steps of up to 3 ps (`lane.main_step_ps = 3`), and every read eye
is open at every corner on codes trained at that corner. Trained codes hold only at the supply and
temperature they were trained at, because the strobe-to-data skew moves with both. A read lane on
the codes trained at ss and 105 °C fails at 0 °C, with both phases sampling before the eye, so the
byte must be trained again after the die's temperature moves. No bench changes the temperature
between training and the lane. Each eye and margin is read at the slicer's decision instant, the
50 % crossing of its clock plus the aperture delay that the model's aperture deck measures, and the
lane prints the same figures at the crossing with the suffix `_crossing`.
The offset is given at the summer output, which is the slicer's input, with the trained DFE weights
on and the other phase's previous symbol at level 1 and at level 2. Offset calibration searches each
slicer's trim and then a vernier on its threshold code at zero and at each summer's operating codes,
and after the DFE is trained searches the vernier again with the weights on. The pad figure divides
by each summer's measured preamp and summer gain. The lowest margin share is 32 / 12 / 28 % of a
slicer's eye at tt / ss / ff against the 40 % aimed at (`signoff/pending`): at ss o0's threshold sits
12.5 mV from its eye's edge in the lane where the model placed it 54.3 mV inside, the slicer on
which the model is furthest from the lane. How each margin moved from the estimated
to the doubled wire loads at ss and tt is in `doc/margins.rst`. The unit tests' tt codes are in
`tests/cases/lane_codes_tt.toml`, written by an earlier model bench at tt.

The lane runs each path as its own deck: the write path's pulse and main decks in a child process
beside the training, and the read deck after it. Each main deck takes time steps of up to 3 ps at
every corner; a deck that stops in the solver ('timestep too small') is run again at 2 ps, and the
lane prints the finest step that a main deck used as `lane.main_step_ps`. `lane.cpu_seconds` counts
the user and system time of the lane's process and of every child process, and
`lane.cpu_seconds_wall` is its wall time. The CPU time is set by the transistor models' evaluation,
about 2260 transistors at 3.7 Newton iterations a time point, 1990 of them on the read path, so the
read deck after the training sets the wall time. In the CI run of 7be763b the lanes took 17.7 /
16.4 / 17.8 CPU minutes at tt / ss / ff and 18.1 / 16.7 / 18.1 minutes of wall time. The attempts to
bring the lane down, and two read decks at once (`--read-decks 2`, with eyes moved by up to 2.4 mV),
are in `doc/design_notes.rst`. That CI run (`bash .ci/run` on a fresh clone, 8 cores) took 20.7
minutes and 98.6 CPU minutes, user and system time of every process, against 30 and 180: the lanes
51.9 minutes, the offset benches 17.9, the model benches 11.7, the summer benches 5.4 (the weight's
1.9 at ss, the trim's 1.6 / 0.6 / 1.3 at tt / ss / ff), the logic bench 1.0, and the unit tests, the
faults' reruns and the block decks the rest. The CI run of ecc498c took 21.5 minutes and 102.2 CPU
minutes, and that of a91046a 43.5 minutes and about 182 CPU minutes. The CI run of 33f2eec, on a
2.0 GHz Xeon with 8 cores, made the eyes, errors, margins, offsets and energy of 7be763b again, but
took 48.4 minutes and 232.5 CPU minutes, with the lanes at 41.2 / 39.5 / 41.7 CPU minutes, the
offset benches at 12.7 / 11.4 / 15.1 and the model benches at 594.2 / 546.8 / 592.3 CPU seconds. On
that machine CI, the lane and the offset bench miss their CPU budgets (`signoff/pending`).

The lane compares 256 symbols on the write path and at least 256 on the read path after warm-up,
and measures each eye over 128 symbols of its own phase, so every phase sees all 127 positions of
the PRBS7 pattern. The aggressors carry PRBS11. That proves no error rate: ngspice's devices are
silent in a transient, and each run simulates about 540 bits on each path. Block benches at
the crossed corners are in `doc/crossed_corners.rst`, and the write eye's breakdown at tt and ss in
`doc/write_eye.rst`. Everything open is listed in `signoff/pending`.

The plots in `doc/plots` are made by `make plots` (the channel's insertion loss, from the
channel_ac bench), `make lane` (the read eye at the six data summer outputs and the write eye at the
DRAM load, from a tt lane at 3 ps steps, schematic) and `make margins` (each phase's eye against its
sampling-delay code and the read eye at ss, doubled wire loads).

## Using it

`make test` installs what the project uses (the same step as CI, `.ci/setup`), runs the unit tests
and then `signoff run signoff/escarp.toml`, and fails on SIGNOFF FAIL. `make lane CORNER=tt` runs the
whole lane at one corner outside the sign-off tool: the block benches at the corner, the byte's
training on the model with the real logic, and the transistor deck on slice 0's trained codes; it
prints the figures of both and writes the eye plots. `make logic` runs the byte bench and the reset
test, `make model-params CORNER=ss` writes the model's parameter file from the block benches, and
`make model CORNER=ss` runs the model bench alone and writes slice 0's trained codes as a codes
file, which `python3 -m escarp.lane --corner ss --codes FILE` takes for a hand run. The model bench
cuts the block benches to what it reads from them, takes the summer's and preamp's figures from
small decks of its own under their benches' netlists, and runs its read-path decks shorter than
first built; `python3 -m escarp.model --proof --corner ss` runs each cut and the bench or deck as it
stands and prints what the model reads from both (`--reuse FOLDER` reads the benches as they stand
from an earlier proof's folder). `make offset
CORNER=ss` runs the offset bench: eight mismatch seeds, each with its StrongARMs' own offsets from
one short transient and its front end on DC operating points with offset_cal's RTL deciding in the
loop, then a closing window with the trained DFE weights on. `python3 -m escarp.summer --corner ss`
gives each summer DAC's curve over every code from operating points, nominal and over eight seeds
(`--dacs trim` for one DAC); with the threshold swept it also prints the least drain-source voltage
of the threshold's degenerated bit sources and of its common-mode copy's, over the codes where each
is on. The threshold curve takes 25 / 15 / 25 CPU minutes at tt / ss / ff (hand runs of a331856).
`make crossed` runs each block bench at the locked corners and at four crossings of them, then the
model bench at each crossing (`python3 -m escarp.model --corner ss --crossing 'ss cold'` for one),
and writes both tables, the training's status at each crossing included, failures too, to
`doc/crossed_corners.rst`. `make margins` runs the lane and the slicer
bank's benches at the estimated and the doubled wire loads and writes `doc/margins.rst`. A block
bench runs at a corner with `signoff sim signoff/escarp.toml rx_summer --corner ss`.

The slicer bank (the eight summers and slicers, and in rx_slice the routes from the preamps, to the
slicers, from the slicer outputs and of the clocks) carries twice the estimated wire loads, the
view that is signed off, because nothing analog is drawn on this kit. The subcircuit parameter
`wire_factor` (2 by default) selects it, so `--wire-factor 1` on the lane, or `.param
wire_factor=1` after a bench's own, gives the estimated view from the same netlists.

The project needs these tools on the machine: ngspice 45 with the BSIM-CMG OSDI model and the ASAP7
models under `$PDK_ROOT/asap7`, Verilator 5, Icarus Verilog, Yosys with its SystemVerilog reader, Python 3.11 with numpy, scipy, matplotlib and pytest (installed by
`.ci/setup`), and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row and part of the specification that is not met or not built
yet.

## Files

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block (rx_strobe.sp also holds its clock driver, rx_strobe_driver), and the tops tx_slice and rx_slice |
| benches | one ngspice bench a block and the generated channel |
| escarp | the lane, model, offset and summer benches, training on the model, the model's parameter generator, the codes file, the cascade pulse response, the write-eye breakdown, the crossed-corner and margin runners and the measurements |
| rtl | the byte logic in SystemVerilog, one module a file; its registers in `doc/registers.rst` |
| model | the real-number models of the blocks and the channel, and the eye and power budget |
| tb | the logic's unit benches, the byte bench and the reset test |
| tests | unit tests of the measurements, the lane's decoding, the channel, the budget, the logic's benches and its synthesis, the parameter sets of the logic bench (tests/cases) and the planted faults (tests/faults) |
| doc | design review, design notes, write-eye breakdown, crossed-corner and margin tables and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
