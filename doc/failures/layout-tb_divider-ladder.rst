Divider ladder graded again from the extraction
===============================================

1. Failure
----------

The drawn divider was first extracted with the ladder that had been graded on
the schematic (9.02, 6.92, 5.44, 4.50 and 4.00 pF from the top element down).
On that extraction, front_step (runs/front.toml, tt, divider extracted,
tb_bias and tb_comp schematic) gave fb_lag_ns = -7.8 and fb_lag_long_ns =
-19.4. fb led the rail by 19.4 ns on the long ramp, at the edge of the 20 ns
budget, so the ladder over-compensated the string.

2. Cause
--------

Each step of the schematic ladder, divided by 5 k (k the ratio of the tap
below it), is the load that it was graded for: 0.53, 0.49, 0.47 and 0.50 pF at
tap1, tap2, tap3 and fb, for the string's capacitance and the estimated wire
loads C6 to C9 (77 to 135 fF) together. The drawn string has four 665 um units
a segment, and the kit's model puts 49.8 fF at each end of a unit (tt). The
taps carry 100 fF of it each, and the inner nodes the rest, whose load the two
taps of a segment share as the resistors divide it. The extraction also puts
met4 over met3 across every element, parallel to its MIM, which the schematic
grading did not count. On the extraction the loads come to 0.43 to 0.48 pF, so
the upper elements were too large.

The table below gives the extracted capacitance of each tap, on the final
ladder (build/extracted/tb_divider.spice, read by scripts/grade_ladder.py).

.. list-table::
   :header-rows: 1

   * - Tap
     - To vss
     - Across the element above
     - Load for grading
   * - tap1
     - 92 fF
     - 407 fF (to vhv)
     - 481 fF
   * - tap2
     - 78 fF
     - 327 fF (to tap1)
     - 463 fF
   * - tap3
     - 69 fF
     - 269 fF (to tap2)
     - 451 fF
   * - fb
     - 275 fF
     - 232 fF (to tap3)
     - 433 fF

Every other extracted capacitance of a tap or an inner node is under 4 fF.
fb's 275 fF to vss is mostly met4 over met3 across the bottom element. The
load for grading is the tap's whole load current on a ramp divided by its own
rate, including the string's 100 fF at the tap, its share of the inner nodes
and the extracted couplings. The coupling across an element is about 0.1 fF
per um2 of MIM. Magic reports it beside the MIM device, and the grading takes
it as the extraction gives it.

3. Fix
------

Each element is the one below it plus 5 times the load current of its lower
tap, with the bottom element kept at 4.00 pF (scripts/grade_ladder.py). One
more extraction of the regraded layout moved no element by more than 0.01 um.
The ladder became 8.65, 6.72, 5.34, 4.43 and 4.00 pF, eight units an element
with sides of 23.06, 20.31, 18.07, 16.46 and 15.62 um. The top element is 0.37
pF smaller than on the schematic. Every element still sees 1.2 V at a 6.0 V
rail.

The table below gives front_step on the regraded extraction (runs/front.toml,
divider extracted, tb_bias and tb_comp schematic). A negative lag is a lead.

.. list-table::
   :header-rows: 1

   * - Corner
     - fb_lag_ns
     - fb_lag_long_ns
   * - tt
     - -3.5
     - 0.3
   * - ss
     - -2.9
     - 10.1
   * - ff
     - -5.2
     - -13.0

The schematic no longer carries the estimated loads (C6 to C9), so on its own
it is over-compensated by this ladder. front_step at tt on the schematic
divider (the same configuration with --schematic) gives fb_lag_ns = -10.3 and
fb_lag_long_ns = -30.0. Every row is judged on the extraction.
