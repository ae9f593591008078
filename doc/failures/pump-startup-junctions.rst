Pump drain junctions forward-biased at start-up
===============================================

1. Failure
----------

startup now prints the largest drain to bulk forward bias of every pump
switch from enable on. In ``signoff sim signoff/therapyboost.toml startup
--corner tt`` (schematic, 100 uA, from the en-low rest state) the flying
nodes rise up to 1.09 V above their PMOS n-wells, in every stage, within the
first three clock edges after release (0.60 to 0.66 us). The budget is
0.4 V. In regulation the same prints give 0.35 V (stage 1) to 0.48 V
(stage 4) in ``signoff sim signoff/therapyboost.toml reg --corner tt --at
iload=1e-4`` (schematic), where the pump_burst run of the first cut gave
0.296 V at tt (runs/pump.toml pump_burst, which simulates a burst of the
core alone) with the estimated wire loads that the drawn cells no longer
carry.

2. Cause
--------

At rest both flying nodes of a stage sit at its input and the n-wells about
0.2 V lower. At the first edges the two flying nodes move apart by only
about 1.1 V, because every stage output is drained into the next stage's
flying capacitors at once. The n-well follower of each branch (M10, M12)
has the other flying node on its gate and so sees less than its threshold,
and the well is pulled up through the p+ drain junction itself for the
first nanosecond of each edge.

3. Attempts
-----------

The table below gives forward_drain_max_v from the start-up run (schematic,
tt, 8 us).

=============================================  =========
Stage as tried                                 drain (V)
=============================================  =========
As designed (M9, M11 40 um, M10, M12 20 um)    1.094
All four n-well ties 80 um                     1.089
=============================================  =========

Wider ties do not help, since the followers are off rather than weak.

4. On the drawn core
--------------------

With tb_pump_core extracted, the startup runs of ``signoff run
signoff/therapyboost.toml`` give 1.04 V (tt), 1.05 V (ss) and 0.97 V (ff)
for the drain junctions, again at the first edges only. In regulation the
reg runs of the same sign-off stay at or under 0.48 V (0.37 to 0.39 V at tt
and ss, 0.46 to 0.48 V at ff).

The same start-up runs show the deep n-well selectors' own source junctions
forward-biased by 0.68 V (tt), 0.57 V (ss) and 0.71 V (ff) for about 2 ns at
the first edge, while the p-wells stay within 0.24 V of the deep n-well. The
extraction adds about 0.18 pF to each deep n-well (117 fF to the substrate
and 32 fF to each p-well), and the 10 um selector does not charge it within
the edge. Widening the selector was tried on the tt start-up deck by
multiplying the extracted selector (simulation only, not drawn).

===============================================  =========
Selector in the extracted core, startup at tt    dnw (V)
===============================================  =========
W = 10 um, as drawn                              0.678
W = 40 um                                        0.412
W = 80 um                                        0.297
===============================================  =========

A selector of 80 um does not fit the centre strip of the drawn deep n-well
ring, and the drain junctions of the same edges stay near 1.04 V whatever
the selector, so the layout keeps 10 um for now. Both figures stay open in
signoff/pending under the start-up junction budget.

5. Junction currents
--------------------

startup now also prints the peak forward current and the forward charge of
every junction of the pump switches, summed by the two nets on its sides
(40 junctions), from the BSIM junction currents of the 56 g5v0d10v5
devices. scripts/junction_probes.tcl reads the device names from the
simulated netlist in the run folder, so the prints follow the extraction and
the schematic alike. The figures below come from ``signoff sim
signoff/therapyboost.toml startup --corner CORNER`` (extracted core, 100 uA,
18 us from the en-low rest state). Charges are over the whole run. Every
forward charge of the switch junctions falls before ready rises (the
start-up charge printed up to that point equals the total).

================================================  =======  =======  =======
Figure                                            tt       ss       ff
================================================  =======  =======  =======
Fly node p+ to n-well, peak (mA)                  3.33     1.72     5.43
Fly node p+ to n-well, largest charge (pC)        0.73     0.073    3.14
Fly node p+ to n-well, all eight (pC)             2.03     0.13     10.6
p-well to fly node n+, peak (mA)                  0.36     0.55     0.41
p-well to fly node n+, all eight (pC)             0.058    0.056    0.44
p-well to stage input n+, all eight (pC)          5e-6     1e-6     0.24
n-well p+ to deep n-well (selectors), peak (uA)   0.011    0.00005  1.07
Stage output p+ to n-well, peak (uA)              0.015    0.007    0.32
All switch junctions, charge (pC)                 2.09     0.19     11.3
p-well to deep n-well, estimate, peak (nA)        0.012    0.0001   0.32
p-well to deep n-well, estimate, charge (pC)      4e-5     5e-7     4e-4
Guard ring, bound, peak (mA)                      7.39     2.40     12.1
Guard ring, bound, charge (pC)                    1.93     0.13     9.98
================================================  =======  =======  =======

The p-well to deep n-well figures are estimates. That diode is in neither
netlist, so benches/junctions.ctl applies the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn (js, jsw, n, xti, eg, tref) as
an ideal exponential to the simulated well voltages, with each branch's
p-well as drawn (238.96 um2 and 62.53 um, the deep n-well less the n-well of
the stage cell in the layout). A DC sweep of the kit's own diode from 0.4 to
0.9 V gave 0.92 to 1.04 times that formula at 0, 27 and 85 C. The current is
not fed back into the run, so it is an upper estimate for the simulated
voltages, which stay at or below 0.24 V (section 4).

The guard ring figures are a bound. Every forward p+ junction in an n-well
or deep n-well is the emitter of a vertical PNP to the substrate, and its
collector share is taken with the kit's sky130_fd_pr__pnp_05v5_W0p68L0p68
gain at the corner (alpha 0.948 tt, 0.957 ss, 0.940 ff, temperature term
left out). The p-well to deep n-well path, which has no kit model, is
counted whole. All of that current is charged to the grounded ring around
the clock driver, although in silicon part of it returns through the other
substrate ties. Nearly all of it is the fly node p+ to n-well current.

6. Soft start
-------------

A soft start was tried with the schematic stages driven by bench phases in
place of tb_clkdrv (``signoff sim runs/pump.toml pump_soft --corner tt``,
schematic, 100 uA into 500 pF, 3 Ohm phase drive). The deck can grow the
phase swing from zero over ramp, or slow every edge to edge. The table
below gives forward_drain_max_v and the time from the first edge to a 5.0 V
rail.

=============================================  =========  ===========
Phase pair as tried (tt, schematic)            drain (V)  5.0 V (us)
=============================================  =========  ===========
1 ns edges, full swing at once                 0.984      5.10
Swing grown from zero over 2 us                0.909      6.66
20 ns edges                                    0.648      5.33
45 ns edges                                    0.642      6.64
=============================================  =========  ===========

Slower edges lower the current that charges each n-well through its
junction, and the bias falls by a third, but it settles near 0.64 V however
slow the edge, which fits the cause of section 2: the n-well followers M10
and M12 stay off at the first edges, so the well is still charged through
the junction. The junction currents were not printed by this deck. Growing the swing lowers each packet
but not the step of a single edge relative to the well. Neither closes the
0.4 V budget, and neither was put into tb_clkdrv or tb_ctrl, which would
need a start-up signal that the core does not have.

7. With the discharge legs and every block extracted
----------------------------------------------------

``make junctions`` (runs/review.toml startup_junctions, doc/runs/junctions.txt)
was run at commit fb1c681, with tb_discharge in the macro and every analog
leaf from its extraction. The startup runs of CI at that commit print the
same forward bias figures. The table gives the two forward bias prints and
the figures of section 5, less the stage output junctions (under 0.0001 uA
at every corner).

================================================  =======  =======  =======
Figure                                            tt       ss       ff
================================================  =======  =======  =======
forward_drain_max_v (V)                           1.06     1.07     0.98
forward_dnw_max_v (V)                             0.86     0.84     0.83
Fly node p+ to n-well, peak (mA)                  5.28     3.30     6.54
Fly node p+ to n-well, largest charge (pC)        2.22     0.16     4.09
Fly node p+ to n-well, all eight (pC)             4.74     0.27     13.0
p-well to fly node n+, peak (mA)                  1.72     0.85     0.68
p-well to fly node n+, all eight (pC)             0.24     0.085    0.92
p-well to stage input n+, all eight (pC)          6e-6     9e-7     0.20
n-well p+ to deep n-well (selectors), peak (uA)   2.1      0.27     15.7
All switch junctions, charge (pC)                 4.98     0.36     14.1
p-well to deep n-well, estimate, peak (nA)        114      10100    3.5
p-well to deep n-well, estimate, charge (pC)      0.11     10.1     0.0016
Guard ring, bound, peak (mA)                      5.01     3.16     9.59
Guard ring, bound, charge (pC)                    4.61     10.4     12.2
================================================  =======  =======  =======

The drain figures barely moved. The deep n-well figure grew from 0.71 to
0.86 V, and the p-well estimate at ss from 5e-7 to 10 pC. The run now
starts from a rest state in which the discharge legs hold pump1 at 0 V,
and the stage-1 p-wells sit 0.49 V (tt), 0.67 V (ss) and 0.20 V (ff) above
their deep n-well before enable (design failure note "Stage-1 p-well above
its deep n-well at rest"). The prints give only the largest figures, so how
much of the growth comes from that rest state and how much from the other
blocks' extractions was not separated. The estimate applies an ideal diode
to the simulated voltage, with nothing to limit its current.

8. Status
---------

The budget stays open. The three recorded attempts are the wider n-well
ties (1.089 V, schematic), the wider deep n-well selector (0.297 V at the
selector, 1.04 V at the drains, extracted) and the soft start (0.648 V best,
with 20 ns edges, schematic bench phases). The kept design gives 1.06 V
(tt), 1.07 V (ss) and 0.98 V (ff) at the drains and 0.86, 0.84 and 0.83 V
for the wells to their deep n-well (startup, every block extracted, CI run
of commit fb1c681).
