Registers of the byte logic
===========================

The byte logic (``rtl/escarp_byte.sv``) has one register block on a 32-bit bus with word addresses
(``reg_address``, ``reg_write``, ``reg_write_data``, ``reg_read_data``), clocked by the 500 MHz word
clock. Reads are combinational. Every trained code of the eight slices is held here and drives the
slice's code ports, so that idle and wake keep it and a lane run can take it as trained.

While training runs (``STATUS.busy``), each code follows the engine that trains it, and bus writes to
codes and to ``CONTROL`` are ignored, except ``CONTROL.transmit_prbs``. The trims and verniers are
stored at the end of each calibration pass, and each phase's vernier change with the DFE weights on
at the end of its second search with the weights on. At any other time the bus reads and writes
every code, so a code found on the model can be loaded into a slice, or a trained one read out for a
lane run. Unused bits read 0.

Byte registers
--------------

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 60

   * - Address
     - Register
     - Access
     - Fields
   * - 0x000
     - ``CONTROL``
     - read, write
     - [0] ``train_start``: writing 1 starts training (reads 0). [1] ``transmit_prbs``: the
       transmitters send PRBS7 instead of ``tx_data``. [12:8] ``fine_per_coarse``: fine codes that
       make up one coarse step of the sampling delay (24 after reset).
   * - 0x001
     - ``STATUS``
     - read
     - [0] ``busy``, [1] ``done``, [2] ``failed``, [15:8] status: the step in [15:12] and the cause in
       [11:8] (tables below).
   * - 0x002
     - ``TRAINING_TIME``
     - read
     - Word clocks from the training start to done or failed.
   * - 0x003
     - ``SLICER_FAILED_LOW``
     - read
     - Calibration flags of slices 0 to 3, one byte a slice (bit k is summer k), set when a slicer
       could not be trimmed or its vernier reached the end of its range, in the last pass or search
       stored.
   * - 0x004
     - ``SLICER_FAILED_HIGH``
     - read
     - The same for slices 4 to 7.

Slice registers
---------------

Slice s has 16 addresses from 0x100 + 16 s. Summer k is, in order, e0, e1, e2, ee, o0, o1, o2 and
oe: the low, middle, high and error summers of the even phase, then those of the odd phase. Sign and
magnitude codes have the sign in their top bit. A low sign moves the threshold up.

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 60

   * - Offset
     - Register
     - Access
     - Fields
   * - 0x0
     - ``REFERENCES``
     - read, write
     - [7:0] middle reference (``v``), [15:8] low (``vl``), [23:16] high (``vh``), [31:24] error
       (``ve``), each 8 bits of ``rx_vref``.
   * - 0x1 to 0x8
     - ``SUMMER`` k
     - read, write
     - [8:0] threshold DAC (sign in 8), [13:9] trim at threshold zero (sign in 13), [18:14] DFE
       weight.
   * - 0x9
     - ``DELAY``
     - read, write
     - [3:0] even coarse code (0 to 10, a larger write reads 10), [8:4] even fine code, [19:16] odd
       coarse code, [24:20] odd fine code. The coarse code is the number of thermometer cells on.
   * - 0xA
     - ``ALIGN``
     - read, write
     - [1:0] pairing of the even and odd samples (0 as they come, 1 even a sample late, 2 odd a
       sample late; 3 reads 0), [7:4] slip in symbols, [9:8] word delay.
   * - 0xB
     - ``OUTER_TRIMS_A``
     - read, write
     - Trims of summers 0 to 2 at the outer threshold codes of their kind: summer j in
       [10 j + 4 : 10 j] at the plus code and [10 j + 9 : 10 j + 5] at the minus code.
   * - 0xC
     - ``OUTER_TRIMS_B``
     - read, write
     - The same for summers 3 to 5.
   * - 0xD
     - ``OUTER_TRIMS_C``
     - read, write
     - The same for summers 6 and 7, in [19:0].
   * - 0xE
     - ``ERRORS``
     - read
     - [15:0] PRBS7 checker's error count since its last clear (saturating), [16] checker locked.

Training leaves the middle summers' threshold codes at zero and moves the outer ones by half the
error summer's reach: the low summers to -64 and the high ones to +64, while the error summer takes
level 0 at -128 and level 3 at +128. These are the outer codes of each kind, 64 for a data summer and
128 for an error summer. The sampled outer levels can lie past the ends of the reference range (level
0 by about 20 mV at ss), and a data threshold midway between two levels then needs half of the error
summer's offset. A summer's trim port takes the trim at threshold zero while its threshold code's
magnitude is below a quarter of its kind's outer code, halfway to the outer trim of the threshold's
sign up to three quarters of it, and the outer trim from there on. Its vernier is chosen the same
way, and the summer's threshold port takes its threshold code plus that vernier plus its change with
the weights on, held within +-255.

Vernier registers
-----------------

Summer k of slice s has its verniers at 0x200 + 16 s + k, for k from 0 to 7. A vernier is a signed
offset on the threshold code, in sign and magnitude with the sign in its top bit, like the threshold
code: a low sign raises the threshold.

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 60

   * - Offset
     - Register
     - Access
     - Fields
   * - 0x0 to 0x7
     - ``VERNIERS`` k
     - read, write
     - [6:0] vernier at threshold zero, [14:8] at the plus outer code, [22:16] at the minus outer code,
       each up to +-63 codes; [31:24] the change of the zero-code vernier with the DFE weights on, up
       to +-127 codes.

Offset calibration searches each trim and then each vernier by successive approximation, at threshold
code zero and at both outer codes of each summer's kind, with every DFE weight at zero. After the DFE
is trained, the vernier is searched again at threshold code zero with the trained weights on: four
searches, each phase in turn while the other phase's data slicers hold level 1 and then level 2 at
full-scale threshold codes, with their own weights at zero. The two levels' DFE terms are equal and
opposite, and the mean of the two searches less the zero-code vernier is the change, which every
threshold of that summer then takes. Each weights-on search starts half a DFE step from zero, at the
weight times 2.5 codes, so that the vernier's range covers the offset and the error of that figure.

Status codes
------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Step
     - Name
     - What it does
   * - 1
     - start
     - Enables the receiver, holds the dividers in reset for 16 words, then waits for every FIFO
   * - 2
     - offset
     - Trims every slicer and then its vernier at threshold zero with the inputs shorted
   * - 3, 4
     - outer plus, outer minus
     - The same at the plus and minus outer codes of each summer's kind
   * - 5
     - coarse centring
     - Coarse sampling delays on the burst of levels 0 and 3, middle slicer alone, DFE off
   * - 6
     - pairing on the burst
     - Pairs the even and odd samples
   * - 7
     - levels
     - Levels and references by LMS, DFE off
   * - 8
     - DFE
     - Levels, references and DFE weights by LMS
   * - 9
     - fine centring
     - Each phase's delay centred between the codes where errors begin
   * - 10
     - pairing on PRBS7
     - Pairs the samples again after the delays moved
   * - 11
     - DFE again
     - LMS from its second gear
   * - 12
     - verniers with the weights on
     - The verniers searched again at threshold zero with the trained DFE weights on, each phase with
       the other held at level 1 and then level 2
   * - 13
     - word alignment
     - Slips and word delays on the marker frame, every slice delivering the marker together
   * - 14
     - PRBS check
     - 64 words of PRBS7 in every slice, locked and without error
   * - 15
     - done
     - Training passed

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cause
     - Meaning
   * - 1
     - The step ran past its time-out
   * - 2
     - A slicer could not be trimmed or its vernier reached the end of its range (offset steps and
       verniers with the weights on), no even eye was found (sampling steps), or a slice did not see
       the marker (word alignment)
   * - 3
     - No odd eye was found, the PRBS check found errors or no lock, or the slices lie too far apart
       to align
   * - 4
     - The two phases' eyes lie more than two scan points apart, or the alignment did not verify
   * - 5
     - No pairing passed
   * - 6, 7
     - The even or odd fine centre made errors
   * - 8
     - A receive FIFO under- or overflowed
