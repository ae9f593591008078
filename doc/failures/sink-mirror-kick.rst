Sink mirror-gate kick at turn-on
================================

1. Failure
----------

The edge charge of a pulse must stay under 6 pC (0.3% of 2.0 nC) at ss. The
first cut of the present tb_sink, with mirror units of W 36 by L 10 and no
compensation, added 16 to 21 pC. The table below gives the figures of the
edge-charge bench, ``signoff sim <variant>.toml sink_edge --corner C``, on a
variant of the schematic without the three dummy devices (netlist written in
a scratch folder, not kept in the tree).

===================  =======  =======  =======
Figure (pC)          tt       ss       ff
===================  =======  =======  =======
edge_charge_pc       18.36    16.44    21.39
kick_pc              15.68    14.21    18.36
gate_drive_pc        2.68     2.23     3.03
===================  =======  =======  =======

2. Cause
--------

While on is low the cascode gates sit at vss and the ten output mirror units
pull output_drain to vss, so they rest in deep triode with a full channel.
When on rises, output_drain climbs to about 0.2 V and the units enter
saturation, where part of that channel charge is gone. The gate gives the
surplus back to the mirror node, which the input unit drains with its own gm.
The output units follow with ten times that gm, so the output gains ten times
the charge injected, whatever the capacitance of the node. The channel charge
grows with L squared over the overdrive, so the long units needed for the
ratio make it large.

3. Fix
------

Three dummies of the mirror unit (Mdum1 to Mdum3, W 34 L 10, 0.28 of
the output area) have their gates on the mirror node and their source and
drain on comp, which a second inverter drives from on. When on rises, comp
falls, the dummy channels form and take charge from the mirror node, and when
on falls they give it back. Both charges scale with the channel charge of the
same device type at the same gate voltage, so they track over corners. A
faster cascode gate drive (Mpass W 32) removed a further loss at ss. The table
below gives ``signoff sim runs/sink.toml sink_edge --corner C`` on the
schematic as drawn.

===================  =======  =======  =======
Figure (pC)          tt       ss       ff
===================  =======  =======  =======
edge_charge_pc       0.47     -0.43    1.58
kick_pc              -0.39    -1.14    0.47
gate_drive_pc        0.87     0.71     1.11
===================  =======  =======  =======

4. Status
---------

Met, worst 1.58 pC at ff. The residual follows the difference between the
dummy and output charges, which does not track exactly with temperature, so a
change of the mirror unit needs the dummy width set again from this bench.
