CPU time of the whole-macro benches
===================================

1. Failure
----------

All figures below are schematic, from ``signoff sim`` of the named bench.
The reg bench at ss and 0 uA simulates one skip period and the next burst,
80 us in all. With a 1 ns print step, which ngspice also takes as its largest
time step, the run took 10.7 minutes, against a 15 minute limit for any
single run and a 30 minute aim for the whole of CI. At tt the first cut of
the bench stopped after 40 us, before the second trip, so its window was
empty and the run failed with a division by zero.

2. Cause
--------

The pump is idle for most of a skip period at 0 uA, and a 1 ns ceiling on the
time step made ngspice take every nanosecond of it. The skip period at 0 uA
is set by the divider's 2 uA and the 60 mV hysteresis, about 14 to 40 us after
the overshoot, which is longer than the first estimate.

3. Fix
------

The whole-macro benches print every 5 ns, so ngspice takes long steps while
the pump is idle and short ones at each clock edge. reg at ss and 0 uA then
ran in 3.9 minutes with the same figures within 1 mV (rail 5.9488 to
6.0246 V against 5.9494 to 6.0245 V). pulse at tt gave the same charge with
a 1 ns and a 5 ns step (1.9969 nC, 5.5 and 2.8 minutes). reg runs 80 us at
0 uA.

4. Re-enable runs
-----------------

The re-enable bench of ``make r4`` simulates 330 us. Its first runs at ss and
ff, 0 uA, with a 5 ns print step and signoff's default limit of 30 minutes a
run, ran alongside eleven other simulations and were stopped at that limit
with no figure. The bench now prints every 10 ns and its entry in
runs/review.toml sets ``minutes = 100``. The four cases (ss and ff, 0 and
100 uA) then finished in 29 minutes of wall time.
