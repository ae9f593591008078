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
inside one 0.2 ns time step at ngspice's default reltol of 1e-3, and the
master flipped. The same sample deck, run with reltol = 1e-4 or with a
largest step of 50 ps, captured the 1 with the master node rising only
48 mV and 68 mV. The flip-flop alone, over 28 mismatch seeds with the same
edges, rose at most 53 mV and never failed.

3. Fix
------

Every configuration that simulates the logic at transistor level sets
``reltol=1e-4`` in its [spice] options. The whole-macro runs take about 1.8
times as long (a 6 us pulse run went from 16 s to 29 s).
