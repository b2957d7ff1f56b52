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
loop closes from strobe edge to settled summer output in 60.8 ps of the 125 ps UI at ss with the
latch outputs loaded as in the slice (`benches/dfe_loop.sp`, schematic).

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

Figures from the schematic (every block in transistors, pre-layout, estimated wire loads) unless a
row says otherwise. Each names the run that made it. The lane bench (`python3 -m escarp.lane`,
`make lane CORNER=...`) first runs the model bench at its corner, which trains the byte on the model
with the real logic, and then runs the transistor deck on slice 0's trained codes; nothing from a
hand search is left in it. The lane, model and offset figures below come from the sign-off run
(`signoff run signoff/escarp.toml`) of CI on a clean clone of commit fa28b8d.

| Figure | Value | Specification | Run |
|---|---|---|---|
| Write path PRBS7 symbol errors, tt / ss / ff | 0 of 256 / 0 of 256 / 0 of 256 symbols | 0 | lane, tt, ss and ff |
| Read path PRBS7 symbol errors, tt / ss / ff, codes trained on the model at each corner | 0 of 268 / 0 of 260 / 0 of 268 symbols | 0 | lane, tt, ss and ff |
| Smallest read eye at the summer outputs, tt / ss / ff | 162.3 mV, 0.49 UI / 123.0 mV, 0.46 UI / 170.8 mV, 0.51 UI | 40 mV and 0.30 UI at ss | lane, tt, ss and ff |
| Smallest slicer decision margin, and its share of its own eye, tt / ss / ff | 53.7 mV, 31 % / 35.2 mV, 28 % / 63.7 mV, 33 % (lower even slicer at tt and ff, lower odd at ss) | positive; 40 % of the eye (unmet) | lane, tt, ss and ff |
| Model's smallest eye at the summer outputs against the lane's, tt / ss / ff | 137.1 / 122.1 / 170.2 mV against 162.3 / 123.0 / 170.8 mV: 15.5 / 0.7 / 0.4 % | within 20 % at ss | model bench (model) and lane |
| Energy, transmit plus receive, tt / ss / ff | 0.58 / 0.47 / 0.75 pJ/bit | 1.5 pJ/bit at tt | lane, tt, ss and ff |
| Write eye at the DRAM load after its first DFE tap, tt / ss / ff | 26.0 / 12.6 / 38.6 mV | none | lane, tt, ss and ff |
| Lane CPU time a corner: model bench plus transistor deck, 3 ps steps, beside the other sign-off runs on 8 cores | 7.3 + 19.0 (tt), 6.9 + 18.2 (ss), 7.9 + 20.1 (ff) minutes | 20 minutes (unmet) | lane, tt, ss and ff |
| Slicer offset after trim, worst of 8 seeds and all eight slicers, at the summer output, tt / ss / ff | 10.42 / 10.47 / 15.46 mV at each summer's operating codes (zero code 10.42 / 8.77 / 14.36 mV) | 10 mV (unmet) | offset bench, tt, ss and ff |
| Offset bench: seeds, sigma on one fin, trim range in measured sigma, tt / ss / ff | 8 seeds, 10 mV; 6.58 / 5.10 / 5.51 sigma | at least 8, 10 mV; 4.5 sigma | offset bench |
| Offset bench CPU time, tt / ss / ff | 58.2 / 58.0 / 69.9 minutes | 8 minutes (unmet) | offset bench |
| Driver level-mismatch ratio, tt / ss / ff | 0.998 / 0.997 / 0.998 | 0.90 | driver bench |
| Preamp times summer gain around the low, middle and high thresholds, worst corner | 2.79 / 3.22 / 3.03 (ss with fast passives); 4.06 or more at ss | budget 2.5 | rx_preamp bench, `make crossed` |
| Preamp bandwidth into its two summers, ss | 15.4 GHz | budget 12 GHz | rx_preamp bench |
| Summer time constant, ss | 7.8 ps | budget 12 ps | rx_summer bench |
| DFE loop, strobe edge to settled summer output, ss | 60.8 ps | budget 90 ps | dfe_loop bench |
| Sampling delay range of each phase, tt / ss / ff | 277.7 / 353.4 / 238.2 ps | 210 ps | rx_strobe bench (schematic) |
| Largest fine step of the sampling delay, tt / ss / ff; backward steps | 1.46 / 1.64 / 1.74 ps; none | 2 ps, none | rx_strobe bench (schematic) |
| Channel insertion loss at 4 GHz, 48 ohm ports | 7.00 dB | 7 dB | channel_ac bench (channel model) |
| Byte logic bench: failed checks, cases | 0 failures in 4 cases (tt and ss parameters, strobe half a UI off, an offset beyond the trim range that fails cleanly) | 0, at least 4 | logic bench (model) |
| Outputs unknown after reset | 0 of 2072 output bits | 0 | logic bench, Icarus reset test |
| Training of the byte from reset, tt / ss parameters | 12.6 / 11.7 us (estimate, 0.5 mV rms noise and 0.5 ps rms jitter) | 20 us (stretch) | logic bench (model) |

All three lanes ran through at steps of up to 3 ps (`lane.main_step_ps = 3`), and every read eye
is open at every corner on codes trained at that corner. The model decides at the slicer's aperture
after its clock and carries the slice's own strobe delay, and its smallest eye lies within 16 % of
the lane's at every corner. The lowest margin share is a lower data slicer's at each corner, 28 to
33 % of its eye against the 40 % aimed at (`signoff/pending`). The slicer offset is calibrated at
each summer's operating codes against a known input difference from a calibration reference, and
the worst of 64 slicers keeps 10.4, 10.5 and 15.5 mV at tt, ss and ff against 10 (`doc/design_notes.rst`, Offset
calibration). The plots' eyes are from the tt lane of the first table row. The unit tests' tt
codes are in `tests/cases/lane_codes_tt.toml`, written by an earlier model bench at tt.

The lane's main run takes time steps of up to 3 ps at every corner; a run that stops in the solver
('timestep too small') is run again at 2 ps, and the lane prints the step it used as
`lane.main_step_ps`. The CPU time is set by the transistor models' evaluation, about 2050
transistors at 3.7 Newton iterations a time point; the attempts to bring it down are in
`doc/design_notes.rst`. The CI run of fa28b8d took 44 minutes on 8 cores, against the 30-minute
aim: the lanes, each with its model bench ahead of it, and the offset bench beside them (69.9 CPU
minutes at ff).

The lane compares 256 symbols on the write path and at least 256 on the read path after warm-up,
and measures each eye over 128 symbols of its own phase, so every phase sees all 127 positions of
the PRBS7 pattern. The aggressors carry PRBS11. That proves no error rate: ngspice's devices are
silent in a transient, and each run simulates about 540 bits on each path. Block benches at
the crossed corners are in `doc/crossed_corners.rst`, and the write eye's breakdown at tt and ss in
`doc/write_eye.rst`. Everything open is listed in `signoff/pending`.

The plots in `doc/plots` are made by `make plots` (the channel's insertion loss, from the
channel_ac bench) and `make lane` (the read eye at the six data summer outputs and the write eye at
the DRAM load, from the tt lane of the table above, 3 ps steps, schematic).

## Using it

`make test` installs what the project uses (the same step as CI, `.ci/setup`), runs the unit tests
and then `signoff run signoff/escarp.toml`, and fails on SIGNOFF FAIL. `make lane CORNER=tt` runs the
whole lane at one corner outside the sign-off tool: the block benches at the corner, the byte's
training on the model with the real logic, and the transistor deck on slice 0's trained codes; it
prints the figures of both and writes the eye plots. `make logic` runs the byte bench and the reset
test, `make model-params CORNER=ss` writes the model's parameter file from the block benches, and
`make model CORNER=ss` runs the model bench alone and writes slice 0's trained codes as a codes
file, which `python3 -m escarp.lane --corner ss --codes FILE` takes for a hand run. `make offset
CORNER=ss` runs the offset bench: eight mismatch seeds, each with its StrongARMs' own offsets from
one short transient and its front end on DC operating points with offset_cal's RTL deciding in the
loop, then a closing window with the trained DFE weights on. `python3 -m escarp.summer --corner ss`
gives each summer DAC's curve over every code from operating points, nominal and over eight seeds
(`--dacs trim` for one DAC). `make crossed` runs each block bench at the locked corners and at four
crossings of them and writes `doc/crossed_corners.rst`. `make margins` runs the lane and the slicer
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
| circuits | one subcircuit a block, and the tops tx_slice and rx_slice |
| benches | one ngspice bench a block and the generated channel |
| escarp | the lane, model, offset and summer benches, training on the model, the model's parameter generator, the codes file, the cascade pulse response, the write-eye breakdown, the crossed-corner and margin runners and the measurements |
| rtl | the byte logic in SystemVerilog, one module a file; its registers in `doc/registers.rst` |
| model | the real-number models of the blocks and the channel, and the eye and power budget |
| tb | the logic's unit benches, the byte bench and the reset test |
| tests | unit tests of the measurements, the lane's decoding, the channel, the budget, the logic's benches and its synthesis, the parameter sets of the logic bench (tests/cases) and the planted faults (tests/faults) |
| doc | design review, design notes, write-eye breakdown, crossed-corner and margin tables and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
