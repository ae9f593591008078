Sink mirror ratio under mismatch
================================

1. Failure
----------

The sink's 1:10 ratio sets the charge of every pulse, and the ratio error must
have a sigma under 0.4% a sample over 40 fixed-seed mismatch samples at tt.
The earlier cell, with one input and ten output mirror units of W 5 by L 2.5
(12.5 um2), gave a sigma of 0.85% over 20 samples,
``signoff sim signoff/therapyboost.toml sink --corner tt --samples 20``
(schematic). Its pulse charge over 10 samples at tt spanned 1.925 to 2.061 nC
as mean +/- 3 sigma, against 1.94 to 2.06 nC.

===================  ================  =======
Figure               Range             Sigma
===================  ================  =======
ratio_error_pct      -0.54 to 2.11     0.85
i_3v0_ua             99.33 to 101.98   0.85
variation_pct        0.38 to 0.41      0.007
===================  ================  =======

2. Cause
--------

The error is set by the input unit against the mean of the ten output units,
so the input unit's own mismatch counts in full. The units had been shrunk to
meet a 100 ns settling budget (see the note "Sink turn-on settling"), which
has since been replaced by a budget on the edge charge.

3. Fix
------

The mirror units are W 36 by L 10. At the fixed 10 uA a unit, the threshold
part of the current mismatch falls with L alone, since a wider device only
lowers the overdrive, so L was raised as far as the turn-on kick allowed and
W/L was set for the cascode headroom. A pair test in an exploratory deck (150
fixed-seed pairs at tt, outside the project's benches) gave 0.20% a unit at
W 36 L 10 and 0.19% at W 36 L 12, so L 12 was not worth its larger kick. The
turn-on no longer disturbs the ratio (see the note "Sink mirror-gate kick at
turn-on"). The table below gives the present cell over 40 samples,
``signoff sim -j 2 signoff/therapyboost.toml sink --corner tt --samples 40``
(schematic).

===================  ================  =======  =======
Figure               Range             Mean     Sigma
===================  ================  =======  =======
ratio_error_pct      -0.42 to 0.68     0.100    0.262
variation_pct        0.18 to 0.23      0.203    0.014
vcb_headroom_v       0.727 to 0.744    0.736    0.005
===================  ================  =======  =======

4. Status
---------

Met, sigma 0.26% against 0.4%. The draws are tied to the order of the devices
in the netlist, so the figure moves within its sampling spread (about 20% over
40 samples) when any cell changes.

The whole-macro pulse bench over its 10 samples at tt,
``signoff sim -j 2 signoff/therapyboost.toml pulse --corner tt`` (schematic),
gives 1.987 to 2.007 nC in nine samples and 2.000 nC without mismatch. In
sample 1 no pulse is delivered, because the armed flop of tb_ctrl (a
sky130_fd_sc_hd__dfrtp_1) does not take ready at the stim edge and sink_on
stays low, so main_typical is not met. That was found by probing the sample's
own deck, and it lies outside tb_sink. The flip-flop's wrong value was a
numerical artifact of the trapezoidal rule, fixed by Gear integration (note
"Arming flip-flop taking a wrong value in simulation"). With it, the same 10
samples on the drawn core in ``signoff run signoff/therapyboost.toml`` give
1.994 to 2.006 nC, mean +/- 3 sigma 1.987 to 2.014 nC, and main_typical is
met.
