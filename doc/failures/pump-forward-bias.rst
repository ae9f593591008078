Pump drain junctions forward-biased in bursts
=========================================  =====  =====  =====
forward_max_v (V)                          tt     ss     ff
=========================================  =====  =====  =====
First cut                                  0.398  0.467  0.465
Wider selectors, switches doubled          --     0.413  --
Matched driver, switches doubled           0.281  0.276  0.325
Matched driver, switches as first cut      0.296  0.291  0.337
=========================================  =====  =====  =====

The last row is the design as it stands. The intermediate rows were run only
at the corners given. The first cut was run with a 1 ns largest time step, the
others with 0.25 ns.
