Sink cascode bias droop at turn-on
==================================

1. Failure
----------

The cascode gates of tb_sink are switched between vss and vcb, which a
replica branch makes from a 1 uA copy of the mirror current. Without a hold
capacitor on vcb, the edge charge at ss was -22.5 pC against 6 pC allowed,
and vcb fell by 342 mV at turn-on. The figures come from
``signoff sim <variant>.toml sink_edge --corner ss`` on a variant of the
schematic without C1 to C4 and with one pfet copy in the bias (netlist written
in a scratch folder, not kept in the tree).

An earlier try left the cascode gates on vcb and switched the output path with
an nfet_01v8 between the cascode sources and output_drain. While off, the
cascode sources floated up to 4.7 V through the drain junction leakage, above
the rating of the switch, and the edge charge at tt was -42 pC (mirror units
W 20 L 10, cascodes W 80 L 1). That try ran in an exploratory ngspice deck
around a hand-written netlist of the cell, not in a project bench, and was
dropped.

2. Cause
--------

At turn-on the ten cascode gates take about 0.8 pC to reach vcb, and elec
falls by 3 V across their gate-drain overlap. A bare vcb node shares that
charge and drops by several hundred millivolts, so output_drain falls, the
mirror units go into triode and the output is short until the 1 uA bias has
recharged the node.

3. Fix
------

Four MIM capacitors of 50 by 50 um (C1 to C4, about 20 pF) hold vcb, three
pfet copies feed the bias with about 3 uA (3.5 to 3.8 uA from vdd in all while
idle), and the pass device Mpass is W 32. The droop is now 52 to 80 mV and
the bias recovers within a few microseconds. The input replica Mcin shares
vcb, so a droop moves both sides of the mirror together and costs charge only
where the units leave saturation. ``signoff sim runs/sink.toml sink_edge
--corner C`` on the schematic as drawn gives:

===================  =======  =======  =======
Figure               tt       ss       ff
===================  =======  =======  =======
vcb_droop_mv         62.1     51.7     80.4
gate_drive_pc        0.87     0.71     1.11
edge_charge_pc       0.47     -0.43    1.58
idd_idle_ua          3.66     3.53     3.81
===================  =======  =======  =======

4. Status
---------

Fixed.
