Sink input pin above 1.0 V
==========================

1. Failure
----------

The istim pin of tb_sink was planned to sit at about 0.5 to 1.0 V, which sets both the share
of istim lost in the bench's 100 MOhm and the headroom left to the current DAC that drives
the pin. It sits at 1.20 to 1.37 V. The table below gives istim_pin_v from the sink bench
(``signoff sim -j 1 signoff/therapyboost.toml sink --corner tt,ss,ff``, schematic) and the
current lost in the 100 MOhm at that voltage.

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
istim_pin_v            1.287    1.370    1.196
shunt loss (nA)        12.9     13.7     12.0
shunt loss (%)         0.13     0.14     0.12
=====================  =======  =======  =======

2. Cause
--------

In the self-biased scheme the pin is the cascode gate, so it sits at input_drain plus the
gate-source voltage of the nfet_g5v0d10v5 replica M2. With its body on its source that device
still needs about 1.0 V at 10 uA (0.98 V at tt), and input_drain must stay near 0.3 V to keep the mirror
units saturated. A wider replica only approaches the threshold, and it adds gate charge that
slows turn-on.

3. Status
---------

Unmet, best figure 1.20 V at ff. The loss in the shunt is 0.02 to 0.04% above the 0.1%
allowed for it in the charge budget. A pin below 1.0 V needs the mirror gate as the input
node and a cascode bias made elsewhere, which costs supply current and has not been tried.
