Bias start-up at ss and bias current at ff
==========================================

1. Failure
----------

biasstart (signoff/therapyboost.toml, schematic) stopped at ss with "timestep too small"
at 1.095 us, 95 ns after enable, and printed no figure. The kick device in tb_bias was
W 0.42 L 20, and the weak pull-up in tb_comp was also 20 um long.

With R1 at its first length of 126 um, the same bench gave a reference current of 2.05 uA
at ff, above the 1 to 2 uA budget.

2. Cause
--------

20 um is the upper edge of a model bin for both nfet_01v8 and pfet_01v8, and ngspice lost
the time step while the kick device crossed it. The reference current is near n Ut ln 4
over R1, which rises by 31% from 0 to 85 C, and ff puts R1 12.5% low.

3. Fix
------

Both long devices are now 15 um long, off the bin edge, and R1 is 133 um. The table below
gives the final biasstart figures. The reference current comes from an earlier run of the
same bench with a W 2 probe unit, the same size as the nbias reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_start_us
     - t_restart_us
     - Reference current
   * - tt
     - 0.065
     - 0.065
     - 1.39 uA
   * - ss
     - 0.089
     - 0.089
     - 1.08 uA
   * - ff
     - 0.055
     - 0.055
     - 1.93 uA
