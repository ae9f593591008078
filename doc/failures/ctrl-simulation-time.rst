Simulation time of the sequencer
================================

1. Failure
----------

The first sequencer made every whole-macro run several times slower. On
its own at transistor level (10 MHz clock, 3 us, tt), tb_ctrl took 53 s
against 5.0 s before the sequencer, and startup on the extracted core took
12.4 minutes against about 2 minutes. reg at ss and 0 uA, the longest run
of CI, went from 3.9 to 12.5 minutes, so the 15 minute limit of the
whole-macro benches no longer left room.

2. Cause
--------

The netlist grew from 272 to 1273 transistors, mostly in 22 new kit
flip-flops of 28 transistors each. ngspice evaluates every device at every
time point whether or not it switches, so clock gating saves nothing in
simulation, and the load time of the device models was 68% of the run. The
time points themselves barely changed (1779 against 1595 in 3 us). A
largest step of 20 ns, and device bypass, each saved under 10%.

3. Fix
------

The shift-out uses the count register itself and copies its LSB, so the
bit counter and the sout register are gone, and the netlist has 1109
transistors. startup stops at 18 us, which leaves about 7 us after the
first trip at ss. The whole-macro benches carry a limit of 30 minutes a
run. startup at tt, which now steps at 1 ns, took 11.5 minutes and reg at
ss and 0 uA 12.5 minutes, each in ``signoff sim`` with other runs beside it.
The wall time of CI is recorded in the README.
