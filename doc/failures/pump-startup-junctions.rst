Pump drain junctions forward-biased at start-up
===============================================

1. Failure
----------

startup now prints the largest drain to bulk forward bias of every pump
switch from enable on. In ``signoff sim signoff/therapyboost.toml startup
--corner tt`` (schematic, 100 uA, from the en-low rest state) the flying
nodes rise up to 1.09 V above their PMOS n-wells, in every stage, within the
first three clock edges after release (0.60 to 0.66 us). The budget is
0.4 V. In regulation the same prints give 0.35 V (stage 1) to 0.48 V
(stage 4) in ``signoff sim signoff/therapyboost.toml reg --corner tt --at
iload=1e-4`` (schematic), where the pump_burst run of the first cut gave
0.296 V at tt (runs/pump.toml pump_burst, which simulates a burst of the
core alone) with the estimated wire loads that the drawn cells no longer
carry.

2. Cause
--------

At rest both flying nodes of a stage sit at its input and the n-wells about
0.2 V lower. At the first edges the two flying nodes move apart by only
about 1.1 V, because every stage output is drained into the next stage's
flying capacitors at once. The n-well follower of each branch (M10, M12)
has the other flying node on its gate and so sees less than its threshold,
and the well is pulled up through the p+ drain junction itself for the
first nanosecond of each edge.

3. Attempts
-----------

The table below gives forward_drain_max_v from the start-up run (schematic,
tt, 8 us).

=============================================  =========
Stage as tried                                 drain (V)
=============================================  =========
As designed (M9, M11 40 um, M10, M12 20 um)    1.094
All four n-well ties 80 um                     1.089
=============================================  =========

Wider ties do not help, since the followers are off rather than weak.

4. On the drawn core
--------------------

With tb_pump_core extracted, the startup runs of ``signoff run
signoff/therapyboost.toml`` give 1.04 V (tt), 1.05 V (ss) and 0.97 V (ff)
for the drain junctions, again at the first edges only. In regulation the
reg runs of the same sign-off stay at or under 0.48 V (0.37 to 0.39 V at tt
and ss, 0.46 to 0.48 V at ff).

The same start-up runs show the deep n-well selectors' own source junctions
forward-biased by 0.68 V (tt), 0.57 V (ss) and 0.71 V (ff) for about 2 ns at
the first edge, while the p-wells stay within 0.24 V of the deep n-well. The
extraction adds about 0.18 pF to each deep n-well (117 fF to the substrate
and 32 fF to each p-well), and the 10 um selector does not charge it within
the edge. Widening the selector was tried on the tt start-up deck by
multiplying the extracted selector (simulation only, not drawn).

===============================================  =========
Selector in the extracted core, startup at tt    dnw (V)
===============================================  =========
W = 10 um, as drawn                              0.678
W = 40 um                                        0.412
W = 80 um                                        0.297
===============================================  =========

A selector of 80 um does not fit the centre strip of the drawn deep n-well
ring, and the drain junctions of the same edges stay near 1.04 V whatever
the selector, so the layout keeps 10 um for now. Both figures stay open in
signoff/pending under the start-up junction budget.
