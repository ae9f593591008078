=============================
TherapyBoost corner crossings
=============================

1. Crossings
============

The locked corners put slow transistors with cold, low supply and high
resistors and capacitors, and fast transistors with hot, high supply and low
passives. The crossings below break those pairings. Each block's shortest
bench was run once at each of them, nominal (no mismatch), on the schematic
netlists, by ``make crossings`` (configuration runs/crossings.toml). Every
figure printed is in doc/runs/crossings.txt.

The crossing corners are given in the table below.

============  =======  ======  ======  ==============
Corner        Process  vdd     temp    res and cap
============  =======  ======  ======  ==============
ss_hot        ss       1.62 V  85 C    high
ff_cold       ff       1.98 V  0 C     low
ff_low        ff       1.62 V  85 C    low
ss_passive    ss       1.62 V  0 C     low
ff_passive    ff       1.98 V  85 C    high
============  =======  ======  ======  ==============

2. Results
==========

Every block worked at every crossing and every row that its bench carries
was met, so no crossing was added as a row. The table below gives the main
figures of each bench (schematic).

==========================  ===========  ======  =======  ======  ==========  ==========
Figure                      Limit        ss_hot  ff_cold  ff_low  ss_passive  ff_passive
==========================  ===========  ======  =======  ======  ==========  ==========
pump_core clamp_ma (mA)     at least 0.2 0.447   0.668    0.347   0.347       0.853
pump_core voc_v (V)                      7.93    9.59     7.85    7.90        9.64
pump_core rout_kohm                      4.07    5.00     5.05    5.11        4.00
sink variation_pct (%)      at most 2    0.121   0.261    0.115   0.311       0.112
sink istim_headroom_v (V)   at least 0.5 0.955   1.309    0.984   0.919       1.344
sink vcb_headroom_v (V)                  0.525   0.943    0.584   0.527       0.940
trip rise_v (V)             5.85 to 6.15 6.007   6.005    6.007   6.004       6.009
trip hysteresis_mv                       70.4    58.4     68.9    56.1        71.4
biasstart t_start_us        at most 5    0.108   0.043    0.080   0.089       0.054
ctrl_gate stop_ns                        2051.0  2050.8   2050.9  2051.1      2050.8
==========================  ===========  ======  =======  ======  ==========  ==========

The cascode bias of the sink (vcb_headroom_v, vdd less the bias node) has
the least margin, 25 mV over the 0.5 V that the driving current DAC needs,
at ss_hot and ss_passive. The trip bench here runs without mismatch; its
row is judged over 40 mismatch samples at ss in CI.
