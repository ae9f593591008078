Pump drain junctions forward-biased in bursts
=============================================

1. Failure
----------

No drain-bulk junction of a pump switch may be forward-biased past 0.4 V. The
first cut of tb_pump_stage and tb_clkdrv reached 0.467 V at ss and 0.465 V at
ff in ``signoff sim runs/pump.toml pump_burst --corner CORNER`` (schematic,
regulated bursts at 100 uA into 500 pF).

2. Cause
--------

During each transfer a flying node passes its switch's well by the transfer
drop before the dynamic-bulk devices take the well along. The first cut had
narrow well ties, and its two phases started 55 to 97 ps apart, so for that
time one branch pushed its flying node while the other branch's switches
were still off.

3. Fix
------

The well ties to the input and output were widened to 10 um (NMOS) and 40 um
(PMOS), and the ties to the flying node to 2 um and 20 um. The clock driver
was rebuilt with a matched pass gate, so the two phases start within about
30 ps of each other. The table below gives forward_max_v, the worst of the
32 junctions, from pump_burst (schematic).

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
