Pump rest level without the discharge legs
==========================================

1. Failure
----------

Once tb_discharge was in the macro, the model's first trip at tt came
0.47 us before the transistors' (6.40 against 6.87 us), and model_agreement
rose from about 2% to 6.88% (``signoff sim signoff/therapyboost.toml model
--corner tt``, extracted core).

2. Cause
--------

With en low the discharge legs hold the stage outputs at 0 V, so a start
from rest now charges empty stages. The model's rest level V_REST came from
pump_block.sp, which ran tb_pump_core alone and so started from stages
charged near vdd (1.35 V of rail at tt).

3. Fix
------

pump_block.sp holds the core with tb_discharge, en low at the operating
point and rising before the first clock edge. V_REST then reads 1.19, 1.27
and 1.02 V at tt, ss and ff, and the model's first trip lies within 1.78,
1.77 and 0.63% of the transistors' (6.87, 10.90 and 4.85 us)
(``signoff sim signoff/therapyboost.toml model --corner tt,ss,ff``).
