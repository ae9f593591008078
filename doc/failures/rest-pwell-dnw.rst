Stage-1 p-well above its deep n-well at rest
============================================

1. Failure
----------

With en low and the pump at rest, the stage-1 p-wells of tb_pump_core sit
above their deep n-well by more than the 0.4 V junction budget. The startup
and startup_junctions runs begin from that rest state, and each prints it
as its initial operating point in run.log. The figures below are from the
startup runs of ``signoff run signoff/therapyboost.toml`` in the CI run of
commit fb1c681, with every analog block extracted (100 uA, en low).

=========================================  ======  ======  ======
Rest state, with the discharge legs        tt      ss      ff
=========================================  ======  ======  ======
pump1 (V)                                  0.0000  0.0000  0.0002
fly1_a (V)                                 1.395   0.937   1.946
pwell1_a (V)                               1.514   1.189   1.965
dnw1 (V)                                   1.029   0.525   1.769
pwell1_a above dnw1 (V)                    0.485   0.665   0.196
=========================================  ======  ======  ======

The discharge bench's well bias row (discharge_well_bias, at most 0.4 V) is
met, at 0.0003 V at most, because it judges the 110 us after en falls. The
rest state comes much later, through leakage.

2. Cause
--------

The discharge legs hold pump1 at 0 V while en is low. At rest the two
flying nodes of stage 1 are equal, so the cross-coupled switches and both
bulk selectors have no gate drive. The flying nodes, wells and deep n-well
then settle wherever the junction and subthreshold leakage puts them. The
n-wells, and with them the deep n-well (the higher n-well through M13 and
M14), follow pump1 down. The p-wells stay between the stage input (vdd)
and the flying nodes.

A copy of the ss, tt and ff startup decks from that run folder, with the
xdis line removed and ``.op`` in place of ``.tran``, was run once with
ngspice. It was not committed. Without the legs the stage-1 p-wells sit
0.228 V (tt), 0.202 V (ss) and 0.102 V (ff) above dnw1, with pump1 at 1.35,
1.21 and 1.49 V. The legs therefore cause the bias.

3. Effect
---------

The p-well to deep n-well diode is in neither the schematic nor the
extraction. In silicon it would clamp the p-well near dnw1 plus one diode
drop. Its current is limited by the leakage that holds the p-well up, which
was not computed. The ideal-diode estimate of ``make junctions`` (10 uA
peak at ss) is applied to the simulated voltage, with nothing to limit it,
and so overstates that current. The start-up from this rest state prints
forward_dnw_max_v of 0.86 V (tt), 0.84 V (ss) and 0.83 V (ff), where the
run before the discharge legs gave at most 0.71 V.

4. Fix
------

Not made yet. The architecture asks for each deep n-well to be tied to a
node never below its p-wells. Either of two changes would restore that at
rest:

- a gated leg that pulls dnw1 up to vdd while en is low;
- a keeper that ties the stage-1 p-wells to vss while en is low.

A leg to vdd would have to stay off while dnw1 stands at up to 2 vdd, so
its gate would need the deep n-well's own level. The keeper needs no such
gate. It is an nfet_g5v0d10v5 in the substrate, and its drain junction is
reverse-biased whenever the p-well is above vss.

The keeper was probed once, in simulation only. Into the same three rest
state decks (legs in place), a 1 um by 0.5 um nfet_g5v0d10v5 was added from
each stage-1 p-well to vss inside a copy of the extracted tb_pump_core. Its
gate was tied to vdd, which stands for the en-low drive. The p-wells then
sit at 0.0000 V, dnw1 at 0.077 V (tt), 0.023 V (ss) and 0.151 V (ff), and
the flying nodes at 0.16, 0.05 and 0.21 V. Every stage-1 junction is then
reverse-biased or within 0.09 V. The probe did not check:

- the start-up from this state, where the keepers turn off at enable;
- the discharge after en falls;
- the keepers' leakage while en is high.

Either change needs a new port: the p-wells or the deep n-well are nets
inside tb_pump_core, and tb_pump_core has no enable. That changes the
ports of the architecture, so it goes to design review before any design
work. The figure stands in signoff/pending as budget-rest-well-bias.
