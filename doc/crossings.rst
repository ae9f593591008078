=============================
TherapyBoost corner crossings
=============================

1. Crossings
============

The locked corners put slow transistors with cold, low supply and high
resistors and capacitors, and fast transistors with hot, high supply and low
passives. The crossings below break those pairings. Each block's shortest
bench was run once at each of them, nominal (no mismatch), by ``make
crossings`` (configuration runs/crossings.toml), with every drawn leaf from
its layout extraction (capacitance only) and tb_ctrl from its gate netlist.
sink_devices runs on the schematic of tb_sink, because its body and
saturation probes name the schematic's devices. Every figure printed is in
doc/runs/crossings.txt.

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
figures of each bench from the run of ``make crossings`` at commit fb1c681
(extracted, except sink_devices and ctrl_gate as said above). The discharge
figures are the worse of its two runs, one with the rail starting at 6.0 V
(voc=0) and one starting at 5 x vdd, above the pump's open-circuit voltage
(voc=1).

================================  ==============  ======  =======  ======  ==========  ==========
Figure                            Limit           ss_hot  ff_cold  ff_low  ss_passive  ff_passive
================================  ==============  ======  =======  ======  ==========  ==========
pump_core clamp_ma (mA)           at least 0.2    0.455   0.689    0.357   0.354       0.873
pump_core voc_v (V)                               7.88    9.56     7.83    7.84        9.61
pump_core rout_kohm                               3.86    4.74     4.79    4.78        3.83
sink variation_pct (%)            at most 2       0.121   0.262    0.115   0.312       0.112
sink istim_headroom_v (V)         at least 0.5    0.955   1.309    0.984   0.919       1.344
sink vcb_headroom_v (V)                           0.525   0.944    0.584   0.528       0.941
sink_devices sat_cascode_mv                       401     517      393     527         389
sink_devices sat_mirror_mv                        144     85       154     74          157
trip rise_v (V)                   5.85 to 6.15    6.008   6.005    6.009   6.005       6.010
trip hysteresis_mv                                63.1    51.8     60.9    49.8        63.7
biasstart t_start_us              at most 5       0.131   0.052    0.097   0.110       0.066
ctrl_gate stop_ns                                 2051.0  2050.8   2050.9  2051.1      2050.8
discharge discharge_us            at most 100     56.2    34.2     33.7    31.9        60.5
discharge leak_max_na             at most 10      0.60    0.07     3.39    0.05        3.39
discharge leg_peak_ma             at most 1       0.242   0.409    0.317   0.334       0.296
discharge gate_max_v              at most 5       2.05    2.53     1.95    2.29        2.28
discharge forward_drain_max_v     at most 0.4     0.016   0.042    0.094   0.039       0.153
discharge elec_min_v              at least -0.3   0.0285  0.0013   0.0019  0.0012      0.0293
================================  ==============  ======  =======  ======  ==========  ==========

The cascode bias of the sink (vcb_headroom_v, vdd less the bias node) has
the least margin, 25 mV over the 0.5 V that the driving current DAC needs,
at ss_hot and ss_passive. The discharge takes longest with high resistors
(ss_hot and ff_passive, about 60 us against 100 us). The trip bench here
runs without mismatch; its row is judged over 40 mismatch samples at ss in
CI. The earlier run, on the schematic netlists of every
leaf and with no discharge bench, gave the same verdicts. Against it, the
bias start-up is about 20 % slower on the extraction (0.131 against
0.108 us at ss_hot) and the trip's hysteresis about 11 % smaller (63.1
against 70.4 mV at ss_hot); the other figures moved by under 7 %.
