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

4. Status
---------

Unmet, best figure 20.6 ns at ss (with the doubled switches, not kept). A
faster tail needs more gate drive than the stage gain, for example gates
boosted from the next stage, which changes the stage topology and has not been
tried.
