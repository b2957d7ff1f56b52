Margins at doubled wire loads
=============================

Nothing analog is drawn on ASAP7, so the slicer bank and its summers are signed off with their wire
loads doubled. One parameter sets the view. ``wire_factor`` multiplies every local-net capacitor of
``rx_slicer`` and ``rx_summer`` and, in ``rx_slice``, the routes of the bank (each preamp to its
summers, the strobe clocks to the slicers and deserialisers, the data slicers' outputs to the DFE
pairs and deserialisers). The summer outputs have no route of their own, since each slicer sits
beside its summer, so their share is the summers' own output-net capacitors. The subcircuits default
to 2, the sign-off view, and a deck passes ``wire_factor=1`` for the estimated loads
(``python3 -m escarp.lane --wire-factor 1`` in a hand run). The slicer, summer and DFE loop benches
pass a ``.param wire_factor`` to their blocks, so a header line sets their view too.

The lane reads each eye and margin at the slicer's decision instant. That is the 50 % crossing of the
strobe clock at the slicer's clock pin plus the StrongARM's aperture delay, which the model's
aperture deck measures at the corner. The lane takes the delay from the model's parameter file and
also prints every eye at the crossing alone (the figures ending in ``_crossing``).

What moved most, and why
------------------------

WRITTEN AFTER THE RUNS

.. Everything below this line is written by python3 -m escarp.margins.
