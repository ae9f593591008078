================================
TherapyBoost changes to the plan
================================

1. Production-test count
========================

The sequencer counts clock cycles from the rising edge of en, synchronised
to clk, instead of from the release of reset. Its counter is released by the
synchronised en alone, so it counts and saturates at 255 whether or not the
bias starts. A comparator trip is accepted only after the pump has been
released (two clocks after en and bias_ok are both high). The full
description is in ``doc/production_test.rst``.

2. Divider compensation
=======================

The string's own capacitance to substrate (about 0.40 pF a unit at the
1.41 um width that the ratio budget needs) is comparable to a 1 pF over
4 pF MIM divider, which holds only fb and lets the middle taps lag. The
divider therefore carries a graded MIM ladder, one element across each of
its five units (9.0, 6.9, 5.4, 4.5 and 4.0 pF from the top), so every tap is
held. No element sees more than 1.2 V at a 6 V rail. The DC trip is still
set by the resistors.

3. Deep n-well bias
===================

Each pump stage holds its own deep n-well at the higher of its two n-wells
through a pair of g5v0d10v5 PMOS (W = 10 um, L = 0.5 um), each passing one
n-well with its gate on the opposite flying node, and whose n-well is the
deep n-well's own ring. The n-wells are the dynamic bulks of
the output PMOS, so each is the higher of a flying node and the stage
output, and the deep n-well therefore sits at the highest node of its stage.
The plan tied it to the stage output. From the en-low rest state the stage
outputs fall to within a few hundred millivolts of ground at the first
clock edges while the p-wells stay near vdd, and startup at tt (schematic)
showed the p-wells 1.55 V above a deep n-well on the stage output. With the
selector the largest forward bias of a p-well or a selector source junction
to the deep n-well is 0.25 V at tt and ss, against a budget of 0.4 V. The
review of this change (design review, section 4) moved the selector gates
from the n-wells to the flying nodes. The deep n-wells are nets of tb_pump_core (dnw1 to dnw4),
labelled in its layout, and startup, reg and the re-enable run print the
largest p-well to deep n-well forward bias of each stage.
