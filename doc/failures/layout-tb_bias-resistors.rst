Bias reference drawn
====================

1. Failure
----------

The schematic of tb_bias gave R1 as res_high_po W 1 L 133 and R2 as
res_high_po W 0.5 L 1890. The kit's layout generators draw res_high_po only
in the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, each with a model of
its own, so neither resistor could be drawn as simulated. The first drawn
cell then failed DRC on met2 spacing where both strips of the 0.84 um PMOS
(XM14, kick and stack) drop to the wiring channel side by side.

2. Cause
--------

A generic-width res_high_po has no generator. On XM14 the two strips stand
0.44 um apart, and the via2 pad of the upper channel net came within
0.125 um of the other strip's drop.

3. Fix
------

R1 became res_high_po_0p69 L 85.8 (42.6 kOhm at tt, the earlier value) and
R2 res_high_po_0p35 L 1114.6 (1.23 MOhm), each length solved from two
single-resistor operating points at tt. biasstart then met its row at every
corner on the schematic (0.089 us worst, at ss). XM14's stack drop steps
0.5 um right above its channel net. ``signoff run signoff/tb_bias.toml``
ended in SIGNOFF PASS, with bias_ok 0.19, 0.28 and 0.15 us after en at tt,
ss and ff (bias_alone bench, extracted).
