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
