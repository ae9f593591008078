Comparator delay and supply current
===================================

1. Failure
----------

The comparator must decide within 40 ns at 10 mV overdrive and draw under 25 uA together
with tb_bias. front_comp (runs/front.toml, schematic) steps inp from 20 mV below the
rising trip to 10 mV above it, and back to 10 mV below the falling trip.

.. list-table::
   :header-rows: 1

   * - Cut
     - Corner
     - delay_rise_ns
     - delay_fall_ns
     - supply_ua
     - offset_mv
   * - pair W 30 L 2, stage 2 pfet W 4 L 2, 7 tail units of W 1
     - tt
     - 103.2
     - 51.0
     - 12.5
     - 0.7
   * - same with 14 tail units and a stage 2 pfet of W 1 L 0.5
     - tt
     - 38.5
     - 17.6
     - 17.4
     - 2.4
   * - same
     - ff
     - 31.1
     - 12.2
     - 25.2
     - 7.6

2. Cause
--------

Below the trip, stage1 rests near the tail node, with the input device in deep triode. On
the way up stage1 must first supply half of that device's channel charge (about 250 fF for
W 30 L 2), and the stage 2 gate added 70 fF more. More tail current helped little, cost
the current budget at ff, and the small stage 2 device unbalanced stage 2, which moved the
offset.

3. Fix
------

The input pair is W 16 L 1, so its triode charge is a third as large. The offset is set
mostly by the lvt loads, which grew to W 8 L 4 in strong inversion. The stage 2 pfet is
W 0.8 L 1, whose W/L balances one sink unit at the stage1 rest level. The tail is seven
units of W 1.5. The table below gives the final figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_rise_ns
     - delay_fall_ns
     - supply_ua
     - offset_mv
   * - tt
     - 30.2
     - 29.4
     - 14.5
     - 0.9
   * - ss
     - 27.9
     - 36.4
     - 11.0
     - 0.8
   * - ff
     - 30.3
     - 22.3
     - 20.6
     - 1.3
