Pump clock driver edges at the slow corner
==========================================

1. Failure
----------

The first tb_clkdrv ended each chain in a 100/560 um inverter. Into the
pump_clkdrv bench load (162 pF on each phase) its edges missed the 4 ns budget
of the TherapyBoost architecture, section 3, at ss.

2. Cause
--------

Into 162 pF the last inverter is limited by its saturation current, not by its
linear resistance, so the NMOS fall edge took twice the estimate from the
on-resistance. The kit's pfet_01v8 is 5.7 times weaker per um than the
nfet_01v8 at ss, so the PMOS also fell short.

3. Fix
------

The last inverter was widened to 220/840 um and the pre-drivers rescaled to a
taper of about six a stage. The figures below are schematic, from
``signoff sim runs/pump.toml pump_clkdrv --corner ss``.

=============  ==========  ==========  ======
Figure         First cut   Fixed       Budget
=============  ==========  ==========  ======
rise_ph_ns     4.99        3.33        4
fall_ph_ns     7.08        3.23        4
rise_phb_ns    4.99        3.33        4
fall_phb_ns    7.08        3.23        4
=============  ==========  ==========  ======
