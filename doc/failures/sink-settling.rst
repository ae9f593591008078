Sink turn-on settling
=====================

1. Failure
----------

The TherapyBoost architecture, section 3, sets tb_sink to settle within 1% of its final
current in under 100 ns after on rises. The first cut, with mirror units of W 8 by L 4 and
cascode units of W 10 by L 1, overshot to about 120 uA and took 141 to 150 ns. Those figures
come from an exploratory deck at the three corners (no wire loads, transmission-gate switch),
run outside the project's benches.

2. Cause
--------

Two charges disturb the mirror when on rises. The ten cascode gates take their charge from
the istim node, which is fed by 10 uA only, so istim falls to about 0.2 V and the input branch
drops out for some 20 ns. At the same time output_drain rises from 0 V to about 0.3 V, and the
ten mirror units leave triode. Their channel charge couples into the mirror node, which holds
the gates of all eleven units (about 3 pF at W 8 by L 4) and recovers through the gm of M1
alone, a time constant near 30 ns.

3. Fix
------

The cascode units were cut to W 5 by L 1, which halves the charge taken from istim, and the
mirror units to W 5 by L 2.5, which cuts the mirror node to about 1.2 pF. The bias resistor was
lengthened to 113 um so that input_drain stays near 0.3 V with the narrower cascodes. A
reservoir capacitor on istim, a charge-injection capacitor driven from on and a dummy device
cancelling the channel charge were also tried in exploratory decks. Each moved the settling
time by 30 to 60 ns between corners, so none was kept. The smaller mirror costs matching (see
the note "Sink mirror ratio under mismatch").

The table below gives settle_ns from sink_settle (runs/sink.toml, schematic) for the
intermediate and the final mirror size, both with the W 5 by L 1 cascodes.

==========================  =======  =======  =======
Mirror units                tt       ss       ff
==========================  =======  =======  =======
W 6 by L 3 (18 um2)         94.2     91.6     95.3
W 5 by L 2.5 (12.5 um2)     74.2     71.6     74.3
==========================  =======  =======  =======

4. Status
---------

Met, worst 74.3 ns at ff.
