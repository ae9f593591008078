Input pair too far from a tap
=============================

1. Failure
----------

In the first floorplan of tb_comp, Magic's full rules (style drc(full), run
on build/layout/tb_comp.gds) reported LU.2, N-diff more than 15 um from a
P-tap, on seven strips of the lower row of the input quad.

2. Cause
--------

One vss ring held the tail row, both pair rows and the mirror row, 31 um
tall and 44 um wide. The middle of the pair lay 15 um or more from every
side of it.

3. Fix
------

A tap strip was drawn across the ring between the tail row and the pair.
The final floorplan has the pair in one row next to the top of its ring,
under 6 um from it, and needs no strip. Both decks of ``signoff run
signoff/tb_comp.toml`` pass.
