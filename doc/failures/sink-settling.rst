Sink turn-on settling
=====================

1. Failure
----------

The TherapyBoost architecture, section 3, set tb_sink to settle within 1% of
its final current in under 100 ns after on rises. The first cut, with mirror
units of W 8 by L 4 and cascode units of W 10 by L 1, overshot to about 120 uA
and took 141 to 150 ns. Those figures come from an exploratory deck at the
three corners (no wire loads, transmission-gate switch), run outside the
project's benches.

2. Cause
--------

The ten cascode gates took their charge from the istim node, and the output
units leaving triode coupled their channel charge into the mirror node, which
recovered through the gm of the input unit alone.

3. Fix
------

The units were shrunk to W 5 by L 2.5 and the budget was met, 74.3 ns worst at
ff (settle_ns of the sink_settle bench, schematic). The smaller mirror cost
its matching (see the note "Sink mirror ratio under mismatch").

4. Status
---------

Withdrawn. The charge of a pulse does not depend on how fast the edge settles,
only on the charge it adds or loses, so the 100 ns budget was replaced by an
edge-charge budget of 6 pC at ss (0.3% of 2.0 nC). The sink_settle bench and
its settle_ns figure were removed, and the sink_edge bench of runs/sink.toml
prints the edge charge. The present cell meets the edge-charge budget (see the
notes "Sink mirror-gate kick at turn-on" and "Sink cascode bias droop at
turn-on"). Its settling time was not measured.
