Sequencer shift-out corrupted by the time step
==============================================

1. Failure
----------

The first startup run with the sequencer (``signoff sim
signoff/therapyboost.toml startup --corner tt``, extracted core) raised done
and pass at the first trip, but the count read back from sout was wrong. A
run of tb_ctrl alone at transistor level (its synthesised netlist, clk at
10 MHz, trip 1.7 us after bias_ok) read 27 where Icarus, on the RTL and on
the gate netlist, gives 17. The counter itself held 17 at done. The error
came during the shift-out, where each register took its neighbour's new
value on some edges, so one bit moved two places.

2. Cause
--------

The sequencer's registers are clocked by the output of the kit's latch
clock gate, which is no source corner and so sets no breakpoint. With the
bench's 5 ns step limit the integrator crossed that clock edge in steps
long enough to hold both the launch of one register and the capture of the
next. The same deck read 17 with a step limit of 2 ns or 1 ns, and with
trtol = 1, reltol = 1e-4 or chgtol = 1e-16 at 5 ns. The other whole-macro
benches hold test low, so the sequencer's clock never runs in them.

3. Fix
------

startup, the only whole-macro bench that runs the sequencer, steps at
1 ns at most. It prints the count as a tester reads it beside the number
of clock cycles from enable to done (done_cycles), which exceed the count
by the four cycles of the en and test synchronisers, give or take the
cycle in which en lands on a clock edge. The tb_ctrl deck took 59 s at
5 ns, 65 s at 2 ns and 91 s at 1 ns.
