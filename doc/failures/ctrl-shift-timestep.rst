Flip-flops corrupted by the time step
=====================================

1. Failure
----------

The first startup run with the sequencer (``signoff sim
signoff/therapyboost.toml startup --corner tt``, extracted core) raised done
and pass at the first trip, but the count read back from sout was wrong. A
run of tb_ctrl alone at transistor level (its synthesised netlist, clk at
10 MHz, trip 1.7 us after bias_ok) read 27 where Icarus, on the RTL and on
the gate netlist, gives 17. The counter held 17 at done, and during the
shift-out some registers took their neighbour's new value, so one bit moved
two places.

The first CI run with the sequencer then failed at ff. In pulse the
release synchroniser toggled on every clock edge after bias_ok, ready rose
and fell, and the sink never fired (charge 0.0001 nC). startup, already at
a 1 ns step, read a count of 1 where 47 was due.

2. Cause
--------

Under ngspice's default truncation error tolerance (trtol = 7) the
integrator can cross a clock edge in a step longer than the flip-flop's own
clock inverter delay, so master and slave appear open together. With the
5 ns step limit of the benches, Gear integration let data pass straight
through the release chain at ff, and both Gear and the trapezoidal rule
miscounted the shift at tt (27 and 19 against 17). A 1 ns limit mended tt
but not ff, where the release chain still rose one cycle early. The
sequencer's gated clock comes from the latch clock gate, which sets no
breakpoint, so its edges were the most exposed.

3. Fix
------

Every configuration that simulates the logic at transistor level sets
``method=gear trtol=3`` in its [spice] options. On the two failing decks
(tb_ctrl alone at tt, and the first 3.2 us of pulse at ff) it gave the
count of 17 and a release chain that rises once, on the fourth edge after
bias_ok, at the run time of the old setting (69 s against 59 s, and 62 s
against 63 s). trtol = 1 also worked at 1.45 times the run time. startup,
the only whole-macro bench that runs the sequencer, keeps a 1 ns step
limit, and prints the count as a tester reads it beside the number of
clock cycles from en to done (done_cycles). These exceed the count by the
four cycles of the en and test synchronisers, give or take the cycle in
which en lands on a clock edge.
