Sink guard rings without metal
==============================

1. Failure
----------

The first extraction of tb_sink did not match its schematic
(``signoff extract signoff/tb_sink.toml tb_sink``, first cut of
layout/tb_sink.tcl, not kept). The layout held 16 nets against 13. Eight
nfet_01v8 bodies sat on an untied substrate, the sources of the mirror row
on a net of their own, and the bodies of five pfet_01v8 on an n-well that
reached no port.

2. Cause
--------

The kit's ``sky130::guard_ring`` draws the tap, its licon and li, but no
mcon and met1 unless a via coverage is given for a side (viagl, viagr,
viagt, viagb). The substrate ring of the mirror row and the rings of the
bias and switch groups were drawn with the defaults, so the via1 of each
riser and of the vss bar landed on met1 that touched nothing.

3. Fix
------

Every group ring is drawn with 95% coverage on all four sides, as the
clock driver's ring of tb_pump_core. The extraction then matches and
``signoff run signoff/tb_sink.toml`` passes LVS.
