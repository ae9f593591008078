Pump transfer settling at the slow corner
=========================================

1. Failure
----------

The TherapyBoost architecture, section 3, sets one transfer of tb_pump_stage to
settle in under 15 ns at ss. The pump_burst bench measures it in a regulated
burst as the time from the ph crossing until every flying node stays within
1% of vdd of its value 45 ns later. The budget is not met.

2. Cause
--------

At the start of a transfer the cross-coupled gates see about vdd, but as the
flying nodes meet, the gate drive falls to the stage gain, (6.0 - vdd) / 4,
about 1.1 V in regulation. The pfet_g5v0d10v5 is close to its threshold there
at ss and 0 C (a 300 um device has 690 Ohm at 1.1 V against 66 Ohm at 1.6 V),
so the end of each transfer is a slow tail. The residue is carried into the
next cycle rather than lost, which is why the open-circuit voltage, output
resistance and efficiency budgets are still met.

3. Attempt
----------

Doubling the four main switches (M1 and M2 to 200 um, M3 and M4 to 600 um)
shortened the tail but did not reach the budget. It also lowered Voc at ff from
4.83 to 4.63 vdd, close to the 4.6 vdd budget, and gave no more current into a
6.0 V clamp (0.648 mA against 0.667 mA at ff). The switches were returned to
100 and 300 um. The figures below are schematic, from
``signoff sim runs/pump.toml pump_burst --corner CORNER`` and
``signoff sim runs/pump.toml pump_core --corner ff``.

====================================  =======  =======  =======
Figure                                tt       ss       ff
====================================  =======  =======  =======
settle_max_ns, switches 100/300 um    22.2     28.3     16.4
settle_max_ns, switches 200/600 um    13.5     20.6     9.5
voc_per_vdd, switches 100/300 um      --       --       4.83
voc_per_vdd, switches 200/600 um      --       --       4.63
====================================  =======  =======  =======

4. Third attempt
----------------

The main switches were scaled to three and four times their size (M1 and M2
to 300 and 400 um, M3 and M4 to 900 and 1200 um), with the well ties
unchanged. The deck pump_burst printed a settling time of 0 ns in this
state, because its loop over the flying nodes expanded the node names
wrongly and every measure failed, so its loop was rewritten first and the
1x figure at ss was taken again. The table below gives the figures from
``signoff sim runs/pump.toml pump_burst --corner ss`` and ``pump_core
--corner ff`` (schematic), with each stage netlist scaled on a copy outside
the project.

=============================================  ======  ======  ======  ======
Figure                                         1x      2x      3x      4x
=============================================  ======  ======  ======  ======
settle_max_ns at ss (budget 15 ns)             28.3    20.6    16.4    13.0
efficiency_pct at ss, regulated burst          69.9    --      65.2    62.8
voc_per_vdd at ff (budget 4.6)                 4.83    4.63    4.50    4.35
clamp_ma at ff, 6.0 V clamp                    0.667   0.648   0.630   0.610
=============================================  ======  ======  ======  ======

The 1x and 2x figures of Voc and clamp current are those of section 3.

5. Cost of closing
------------------

The budget is first met between three and four times the switch size. At
that size the gate and junction capacitance of the switches hangs on every
flying node, so each clock edge couples less of vdd onto the node. Voc at ff
falls to 4.35 to 4.50 vdd against its 4.6 vdd budget, the current into a
6.0 V clamp falls by 6 to 9%, and the efficiency in a regulated burst at ss
falls by 5 to 7 points, because the gate charge of the four switches of a
stage is drawn from the flying nodes at every edge and lost. The main
switches of a stage would grow from 800 to 3,200 um of gate width, and the
switch band with them, which was not drawn. Closing the settling budget by size therefore trades it
for the Voc budget, and the row stays open.

The remaining route is more gate drive than the stage gain, for example the
main switch gates boosted from the next stage. It changes the stage
topology that the specification sets and has not been tried.

6. Status
---------

Unmet, best figure 13.0 ns at ss with four times the switches, which
misses Voc at ff. The kept design (1x) gives 28.3 ns at ss.
