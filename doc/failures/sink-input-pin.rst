Sink input pin too high for the current DAC
===========================================

1. Failure
----------

The istim pin of tb_sink must sit at least 0.5 V below vdd at every corner,
so that the cascoded PMOS current DAC that drives it keeps its headroom. In
the earlier cell the pin was the cascode gate and sat at 1.20 to 1.37 V, which
left the DAC 0.25 V at ss (1.62 V). The table below gives istim_pin_v from the
sink bench of that cell (``signoff sim -j 1 signoff/therapyboost.toml sink
--corner tt,ss,ff``, schematic).

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
istim_pin_v            1.287    1.370    1.196
=====================  =======  =======  =======

2. Cause
--------

The pin sat at input_drain plus the gate-source voltage of the g5v0d10v5
replica, about 1.0 V with its body on its source, and input_drain had to stay
near 0.3 V to keep the mirror units saturated.

3. Fix
------

The pin is now the mirror gate. The input current flows through the cascode
replica Mcin into the input unit Min, whose gate is the pin, so the pin sits
at the gate-source voltage of one mirror unit. The cascode gates are biased
from vcb, which a replica branch fed with a pfet copy of the mirror current
makes elsewhere in the cell, and vcb keeps the same 0.5 V from vdd. The table
below gives ``signoff sim signoff/therapyboost.toml sink --corner C``
(schematic) at elec = 3 V with the sink on.

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
istim_pin_v            0.674    0.701    0.636
istim_headroom_v       1.126    0.919    1.344
vcb_headroom_v         0.736    0.527    0.940
=====================  =======  =======  =======

The shunt loss in the bench's 100 MOhm is 6.4 to 7.0 nA (0.07%).

4. Status
---------

Fixed. vcb has the least margin, 27 mV at ss, with a sigma of 5 mV over 40
mismatch samples at tt.
