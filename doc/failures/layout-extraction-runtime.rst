Whole-macro runs on the extracted core too slow
===============================================

1. Failure
----------

With tb_pump_core simulated from Magic's flat extraction, one pulse run at
tt did not finish in 7 minutes, against 83 s for the same run on the
schematic core (``signoff sim signoff/therapyboost.toml pulse --corner tt
--samples 0``, Gear integration, two runs side by side). The 80 us reg runs
at 0 uA would then pass the 15 minute limit for a single run, and CI would
pass its 30 minute aim.

2. Cause
--------

Magic extracts every finger as a device of its own. The core's 76
schematic instances become 1082 (404 and 110 fingers in the clock driver,
74 and 24 in each stage, 176 MIM units), so BSIM4 evaluation of the core
dominates every time step.

3. Fix
------

``make extracted`` takes Magic's extraction from ``signoff extract`` and
writes it again with every group of parallel fingers (same model, size, gate,
bulk and pair of source and drain nodes) as one instance with m, which keeps
the mean junction area and perimeter a finger on each node, and every
capacitor of the extraction (scripts/merge_fingers.tcl). The whole-macro
configurations name that netlist as the core's ``extracted`` view, so
signoff checks that it matches the schematic (84 instances, 252 devices
after merging). The pump_core bench on the merged netlist gave the same
clamp current as on Magic's own (0.4503 mA at ss, 0.6979 mA at ff, extracted),
in 29 s against 391 s (the spec check of ``signoff run
signoff/tb_pump_core.toml``, run once with each netlist as the core's
extracted view). The pulse run above took 111 s on the merged netlist. signoff/tb_pump_core.toml
still signs off the core on Magic's extraction itself.

Fingers that share one instance share one mismatch draw. No row depends on
mismatch inside the pump core.
