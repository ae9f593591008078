Arming flip-flop taking a wrong value in simulation
===================================================

1. Failure
----------

In ``signoff sim signoff/therapyboost.toml pulse --corner tt`` with 10
mismatch samples (schematic netlists, the sink as redesigned), sample 1
delivered no pulse (1.4e-5 nC). ready was high from 0.8 us and stim rose at
4 us, but the arming flip-flop (dfrtp_1, clocked by stim with ready on D)
kept its 0, so sink_on stayed low. The other nine samples gave 1.987 to
2.007 nC.

2. Cause
--------

At the clock edge the master node of the kit's dfrtp_1 is joined to an
internal keeper node that was left at 1.9 V when the master last held a 1.
In the failing run that charge sharing and the master's regeneration fell
inside one 0.2 ns time step of the trapezoidal rule, and the master flipped.
The same sample deck captured the 1 with reltol = 1e-4 (master node rising
48 mV), with a largest step of 50 ps (68 mV) and with Gear integration at
the default tolerances (26 mV). The flip-flop alone, over 28 mismatch seeds
with the same edges, rose at most 53 mV and never failed. All of these runs
were made on the sample's own deck outside signoff, with signoff's
start-up settings.

3. Fix
------

Every configuration that simulates the logic at transistor level sets
``method=gear`` in its [spice] options. A 6 us run of the sample deck took
19 s against 16 s with the trapezoidal rule and 29 s with reltol = 1e-4.

Gear integration alone later proved short of what the sequencer needs: the
configurations now set ``method=gear trtol=3``, for the reasons in
ctrl-shift-timestep.rst.
