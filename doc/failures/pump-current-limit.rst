Pump current limit below the regulated rail
===========================================

1. Failure
----------

The real-number model takes tb_pump_core as an open-circuit voltage behind an
output resistance. With the 1 mA production-test load that line would settle
the rail near 4.4 V, but the transistor pump delivers far less current than
Voc - I Rout gives below about 5 V, and its rail falls towards 0 V. The
model therefore keeps a current limit from its block run, and the 1 mA rail
stays listed in signoff/pending.

2. Figures
----------

``make clamp`` runs the bench pump_clamp of runs/pump_drawn.toml on the
extracted core (Magic's extraction, capacitance only, fingers merged) with
the rail held by a 1 Ohm clamp at 3.0 to 6.0 V in 0.5 V steps, at tt, ss and
ff. The current is averaged over the third microsecond from a preset near the
settled state, and it drifts by under 2 uA over the second half microsecond.
The table below gives the current into the clamp. The record is
doc/runs/clamp.txt and the curve doc/curve_clamp.png.

======  ======  ======  ======  ======  ======  ======  ======  ======
Corner  vdd     3.0 V   3.5 V   4.0 V   4.5 V   5.0 V   5.5 V   6.0 V
======  ======  ======  ======  ======  ======  ======  ======  ======
tt      1.80    0.706   0.703   0.701   0.698   0.691   0.671   0.598
ss      1.62    0.521   0.519   0.516   0.513   0.508   0.494   0.450
ff      1.98    0.880   0.878   0.876   0.871   0.854   0.790   0.698
======  ======  ======  ======  ======  ======  ======  ======  ======

Currents are in mA. From 3.0 to 5.0 V the current falls by only 2.0% (tt),
2.6% (ss) and 3.0% (ff), so below 5 V the pump is a current source rather
than a voltage source behind a resistance.

3. Cause
--------

Each branch of a stage moves one packet per clock cycle, so the current is
I = 2 C f dV, with C the 40 pF flying capacitor, f the 10 MHz clock and dV the
voltage that a flying node gives up in one transfer (0.8 mA for each volt of
dV). The transfer is made by the cross-coupled switches of the same stage,
whose gates are driven by the other flying node. At the end of a transfer
the two flying nodes of a stage are only vdd - dV apart, and that separation
is the gate drive of both the PMOS that passes the charge out and the NMOS
that refills the other branch. When it falls to their threshold the
switches turn off and the packet stops growing, however far the rail is
pulled down.

The bench prints that separation for every stage at the end of the last two
half cycles, and the threshold of one g5v0d10v5 finger of each kind at
|vds| = 0.1 V and vbs = 0 (the dynamic bulks keep vbs near zero). The table
below compares them at a 3.0 V rail, where the limit is reached in every
stage.

=========================================  ======  ======  ======
Figure (3.0 V rail, extracted)             tt      ss      ff
=========================================  ======  ======  ======
Current into the clamp (mA)                0.706   0.521   0.880
dV from the current, I / (2 C f) (V)       0.88    0.65    1.10
Least flying-node separation (V)           0.922   1.032   0.762
PMOS threshold (V)                         0.947   1.050   0.784
NMOS threshold (V)                         0.837   0.917   0.723
=========================================  ======  ======  ======

The separation settles within 25 mV of the PMOS threshold at every corner,
and vdd less that separation (0.88, 0.59 and 1.22 V) agrees with dV from the
current to within 11%. The flying capacitor at the high and low capacitor
corners and the charge left on the bottom-plate parasitics can account for
the difference, but the capacitor's own value at each corner was not
printed by this run. Above 5 V the current falls
because the stages are no longer at their limit and the pump returns to its
Voc - I Rout line.

4. Consequence
--------------

Settling near 4.4 V at 1 mA needs 1 mA / (0.8 mA/V), a dV of 1.25 V, at every
corner. At tt that leaves 0.55 V of gate drive against a 0.95 V threshold,
and at ss 0.37 V against 1.05 V. No size of the switches changes this, because
the limit is set by vdd, the threshold and the flying capacitor, all three
fixed by the specification (doubling the main switches gave no more current
into a 6.0 V clamp, see the note on pump transfer settling). The circuit is
therefore left as it is. The model keeps its current limit from the block
run at the same corner, its production test at 1 mA ends with pass low as
required, and the 1 mA rail stays in signoff/pending with this analysis.
