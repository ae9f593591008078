Sink cascode length and the mirror ratio
========================================

1. Failure
----------

With the output cascodes, their input replica Mcin and the bias replica Mhb at
W 40 by L 0.5, the sink bench gave a mean ratio error of 0.35 to 0.76% against
about 0.5% allowed for it, and a flatness close to the 1% design target. The
table below gives ``signoff sim <variant>.toml sink --corner C`` on a variant
of the present schematic with L 0.5 cascodes (netlist written in a scratch
folder, not kept in the tree).

===================  =======  =======  =======
Figure               tt       ss       ff
===================  =======  =======  =======
ratio_error_pct      0.50     0.76     0.35
variation_pct        0.67     0.98     0.47
===================  =======  =======  =======

2. Cause
--------

The g5v0d10v5 device at L 0.5 has a strong drain-induced barrier lowering.
The input replica works at the pin, about 0.7 V, and the output cascodes at
elec, 0.8 to 5.5 V. Their sources therefore settle tens of millivolts apart,
and the mirror units, which sit less than 100 mV above saturation at ss,
turn that into a current difference. L 0.5 was tried because it gives the
lowest gate-source voltage for the cascode bias headroom.

3. Fix
------

The cascodes and both replicas are L 1, and W 40 keeps their gate-source
voltage low enough that vcb stays 0.5 V below vdd at ss. The schematic as drawn
gives 0.07, 0.10 and 0.05% ratio error and 0.20, 0.31 and 0.11% flatness at tt,
ss and ff (``signoff sim signoff/therapyboost.toml sink --corner C``).

4. Status
---------

Fixed.
