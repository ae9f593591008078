Divider lag against the string's own capacitance
================================================

1. Failure
----------

The budget is a lag of fb behind a 1.5 V/us rail ramp of under 20 ns. The ratio budget
(3.5 sigma of mismatch under 0.2%) sets each 600 kOhm res_high_po unit to 1.41 um by
2.66 mm, which carries about 0.40 pF to substrate in the kit's model (0.106 fF/um2).
That is comparable to a 1 pF over 4 pF MIM divider, which compensates the ratio but cannot supply the string's own parasitic
current, so the lag grows toward 4 R c (about 1.6 us) on a long ramp.

The figures below come from an exploratory deck at tt with ideal capacitors in place of the
MIM divider, run outside the project's benches.

.. list-table::
   :header-rows: 1

   * - Divider
     - Lag 0.3 us into the ramp
     - Lag on a 20 us ramp
   * - 1 pF over 4 pF
     - 102 ns
     - 1.7 us

2. Cause
--------

The resistor string and the MIM divider only agree at high frequency when every tap is held
by capacitance that includes the string's load at that tap. A two-element divider holds fb
alone.

3. Fix
------

tb_divider now carries a graded ladder, one MIM element across each unit. Each element is
the one below it plus 5 k times the string and bottom-plate load at its lower tap (k being
the tap ratio), from 4.0 pF across the bottom unit up to 9.0 pF across the top one. No
element sees more than 1.2 V at a 6 V rail. The load per unit that enters the grading was
set on front_step at tt, because the string's load is distributed rather than lumped at the
taps.

The table below gives front_step (runs/front.toml, schematic) for the first graded cut and
the final one. A negative lag is a lead.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Corner
     - fb_lag_ns
     - fb_lag_long_ns
   * - graded for 0.70 pF a unit
     - tt
     - -29.6
     - -124.6
   * - graded for 0.39 pF a unit
     - tt
     - -3.4
     - 1.0
   * - graded for 0.39 pF a unit
     - ss
     - -3.3
     - 8.6
   * - graded for 0.39 pF a unit
     - ff
     - -4.6
     - -10.0

The ladder totals about 30 pF, against 5 pF for the plain divider.
