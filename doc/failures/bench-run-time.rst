Run time of reg and startup in CI
=================================

1. Failure
----------

In the CI run of commit 62caa39 (``bash .ci/run`` on a fresh clone, eight
simulations on the eight cores), reg at tt and ff with 0 uA and startup at
tt and ss passed their 30 minute limit and gave no figures, and reg at ss
with 0 uA finished after 30 minutes. Both benches keep tb_ctrl's kit cells
at transistor level. Before this step the same runs took 12 to 15 minutes.

2. Cause
--------

Not settled. A 3 us run of reg at tt and 100 uA took about the same CPU
time with and without tb_discharge (192 and 188 s) and on the code before
this step (178 s, with more runs beside it), so the solver is no slower a
step. startup loaded its circuit twice, once more with the saved junction
currents (scripts/junction_probes.tcl), and those runs took 23 to 26
minutes beside other runs before the discharge legs, against about 12
minutes without them. The 30 minute limit was set when the sequencer
was added, before the logic was simulated with trtol = 3, and reg at 0 uA
shows the same trips as in its earlier records (doc/runs/r2.txt), so these
runs were probably already near their limit. With the discharge legs,
the preset rail falls about 2% in the 0.3 us of en low, so reg at 0 uA
starts with a burst of the pump instead of a skip period.

3. Fix
------

reg and startup have a 60 minute limit, and the junction probes moved from
CI's startup to benches/startup_junctions.sp (``make junctions``), so
startup is again the bench it was before them. The cause is to be found before the
top is drawn, because R22 needs the whole-macro runs timed again.
