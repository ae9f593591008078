Guard-ring vias meeting in the ring corners
===========================================

1. Failure
----------

The first build of tb_pump_core failed DRC at the corners of device guard
rings (``signoff run signoff/tb_pump_core.toml --only drc``, layout). The table below gives the violations of each deck.

==========  =======================  ==========
Deck        Rule                     Violations
==========  =======================  ==========
Magic       mcon.2, mcon spacing     256
Magic       met1.1, met1 width       56
KLayout     ct.2, mcon spacing       52
KLayout     m1.1, met1 width         112
==========  =======================  ==========

All of them lay on rings with vias on two adjacent sides: the driver's
transistors (one side and both ends), the p-well selectors of the stages
(one side and the bottom) and the driver's guard ring (all four sides).

2. Cause
--------

The kit's generator draws each side's row of mcon over the full length of
the side when its coverage is 100%, and does not trim two rows where they
meet. In a corner the rows and their met1 come closer than 0.19 um and
0.14 um.

3. Fix
------

The top and bottom rows of the driver's transistors stop 0.35 um short of
the side row (coverage (L - 0.7) / (L - 0.17) for a ring side of length L),
and the driver's guard ring uses 95% on every side. The p-well selectors
keep only the bottom row, and their drains reach it on met1. Both decks
then report no violation.
