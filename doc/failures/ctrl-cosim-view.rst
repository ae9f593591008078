Choosing the controller's view with .if
=======================================

1. Failure
----------

The first co-simulated pulse bench chose tb_ctrl's view inside
spice/therapyboost.spice, with ``.if (ctrl_logic == 1)`` around the two
instance lines and the parameter set by the deck. Every run then stopped
before its operating point with 45 "Undefined parameter" errors (cp1f,
crdlp1 and others) and a fatal error, at every corner and in either branch.

2. Cause
--------

ngspice drops the models that no device uses, except in a deck that holds
``.if``, because it cannot tell then which branch uses which model. The
kit's combined capacitor models (continuous/models_capacitors.spice)
refer to parameters that none of the corner files defines, so once they are
kept they cannot be evaluated. A deck of one resistor pair with the same
kit header and ``.if`` gave the same 45 errors, and the same deck without
``.if`` ran. No compatibility mode (hsa, hs, ps, lt) changed it.

3. Fix
------

therapyboost.spice instantiates ``tb_control``, and the deck includes one
of its two views: spice/tb_control_gates.spice (tb_ctrl's kit cells at
transistor level, used by reg, startup, the re-enable run and the model's
block runs) or spice/tb_control_logic.spice (the gate netlist in Icarus
through d_cosim, used by pulse). The top netlist stays one file, and no
deck holds ``.if``.
