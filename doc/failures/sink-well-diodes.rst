Sink current lost to the well diode models
==========================================

1. Failure
----------

The first run of the sink bench gave 81.7 uA at 0.8 V and a mirror ratio error of -18.3% at tt,
against a budget of 1%. At that point tb_sink carried the p-well to deep n-well junctions of
the cascode wells as the kit's model__parasitic__diode_pw2dn devices, and the deep n-well to
substrate junction as model__parasitic__diode_ps2dn.

2. Cause
--------

Each diode reported only picoamperes of its own current, yet with the diodes in place the
operating point lost about 8 uA at output_drain and 1 uA at input_drain. With a 0 V source in
series with each diode the loss disappeared. The kit's models carry a series resistance of
about 1e-9 Ohm, and the solution is not trustworthy with them on a node that carries microamperes.

3. Fix
------

The well junctions were removed from the schematic, and a note beside the cascodes records
the wells. The junctions are reverse biased by 1.2 to 1.7 V and their leakage is in the
picoampere range, so nothing the benches measure depends on them. The table below gives the
sink bench at tt (``signoff sim signoff/therapyboost.toml sink --corner tt``, schematic) on the
mirror units of that time (W 6 by L 3), before and after the change.

======================  ==============  ==============
Figure                  With diodes     Without
======================  ==============  ==============
i_0v8_ua                81.69           99.88
ratio_error_pct         -18.28          0.09
variation_pct           0.49            0.38
======================  ==============  ==============

4. Status
---------

Fixed. An extracted sink would bring the junctions back, and its operating point must then
be checked the same way.
