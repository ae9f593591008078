Sink mirror ratio under mismatch
================================

1. Failure
----------

The sink's mirror ratio must be right within 1% for every pulse to deliver
2.0 nC within 3%. Over 20 fixed-seed mismatch samples at tt,
``signoff sim signoff/therapyboost.toml sink --corner tt --samples 20``
(schematic) gave the spread below, a sigma of 0.85%.

===================  ================  =======
Figure               Range             Sigma
===================  ================  =======
ratio_error_pct      -0.54 to 2.11     0.85
i_3v0_ua             99.33 to 101.98   0.85
variation_pct        0.38 to 0.41      0.007
===================  ================  =======

2. Cause
--------

The error is set by M1 against the mean of the ten output mirror units. The units were
shrunk from 32 to 12.5 um2 to meet the 100 ns settling budget (see the note "Sink turn-on
settling"), because the turn-on time grows with the gate area on the mirror node. An
exploratory pair test with 30 seeds gave about 0.53% sigma per unit at 32 um2 and 0.64% at
18 um2. Scaled by area, 12.5 um2 gives about 0.8%, close to the spread above.

3. Status
---------

Unmet as a 3 sigma bound (about 2.5%), met as 1 sigma (0.85%). Flatness is not affected. The
main_corners row is judged without mismatch, so this spread does not show there, although it
takes most of the 3% charge limit. A larger mirror would need a turn-on that does not disturb
the mirror node, for example a separately held cascode gate bias, which has not been tried.
