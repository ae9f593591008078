Sink replica split in two halves
================================

1. Failure
----------

The first clean layout of tb_sink drew the replica Mref (W 3.6, L 10) as
two halves of W 1.8 at both ends of the mirror row, so that it shared the
centroid of the input and output units. Its extracted sink flatness at ss
was 0.52% against 0.31% on the schematic
(``signoff run signoff/tb_sink.toml``, row sink_flatness_budget). The
table below compares the two at ss and elec = 3.0 V.

===================  ==========  =========
Figure               Extracted   Schematic
===================  ==========  =========
variation_pct        0.524       0.311
vcb (V)              1.069       1.093
output_drain (V)     0.186       0.209
vdd current (uA)     3.14        3.53
===================  ==========  =========

2. Cause
--------

At L 10 the kit's nfet_01v8 model gives a device of W 1.8 less than half
the current of one of W 3.6 at the same bias. The two halves carried 11%
less current than the one device of the schematic (the vdd current is four
times the replica's), so the cascode bias vcb fell by 24 mV and the output
units ran 23 mV closer to the edge of saturation, where their drain
voltage moves the current more.

3. Fix
------

The replica is drawn whole at one end of the row, inside the dummy. It
only sets the cascode bias, so its place in the gradient is of no
consequence, and the input unit keeps the outputs' centroid. The extracted
flatness at ss is then 0.312% (schematic 0.311%).
