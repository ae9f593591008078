Deep n-wells below their p-wells from rest
==========================================

1. Failure
----------

With each stage's deep n-well tied to its own stage output, the p-wells of
stages 1 and 2 stood up to 1.55 V above their deep n-well in
``signoff sim signoff/therapyboost.toml startup --corner tt`` (schematic,
100 uA, from the en-low rest state), against a budget of 0.4 V. Stages 3 and
4 reached 0.69 V. A deep n-well on vhv, as first drawn, is worse, since vhv
rests at 0 V while the stage-1 p-wells sit at vdd.

2. Cause
--------

A stage output has no capacitance of its own besides the switches. At rest
the outputs sit on a leakage divider (1.35, 0.90 and 0.45 V at tt) while the
p-wells sit near vdd, and at the first clock edges each output is drained
into the next stage's flying capacitors and falls to a few tenths of a volt.
The p-wells follow their own input and flying node, so they stay high. The
stage output is therefore not the highest node of a stage until the pump
has charged.

3. Fix
------

Two g5v0d10v5 PMOS (M13, M14, W = 10 um) hold each deep n-well at the
higher of the stage's two n-wells, which are the dynamic bulks of the output
PMOS and so the higher of a flying node and the output. Each passes one
n-well and has its gate on the opposite flying node. Their own n-well is the
deep n-well's ring. The deep n-wells are nets dnw1 to dnw4 of tb_pump_core.
The table below gives the largest forward bias of a p-well, and in the last
row also of a selector source junction, to the deep n-well, from the same
start-up run (schematic).

=============================================  ========  ========  ========  ========
forward bias (V)                               stage 1   stage 2   stage 3   stage 4
=============================================  ========  ========  ========  ========
On the stage output, tt                        1.352     1.517     0.700     0.667
Selector gated by the n-wells, 2 um, tt        0.255     0.184     0.184     0.187
Selector gated by the flying nodes, 10 um, ss  0.250     0.205     0.237     0.222
=============================================  ========  ========  ========  ========

The selector gated by the n-wells was found wrong on review: the two n-wells
stay within about 0.84 V of each other, below the selector's threshold, so
both devices stay off and the well charges through their source junctions.
On the schematic this does not show, because the deep n-well node carries no
junction or capacitance of its own (design review, section 4, D1 and D2).

The p-well to deep n-well diode is in neither the schematic nor the
extraction, so the figure is printed by startup, reg and the re-enable run
(``benches/stress.ctl``) at every corner.
