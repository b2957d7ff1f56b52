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

Measurement code
----------------

ngspice wrdata without a single time column
   Without ``wr_singlescale`` ngspice repeats the time column before every vector. The reader
   rejects repeated column names and a first column not named ``time``, so such a file fails
   instead of being misread.

Empty waveform files
   numpy's text reader only warns on a file with a header and no data. The reader counts the data
   rows itself and raises on none.
