Rail capacitance read with the discharge legs on
================================================

1. Failure
----------

The model takes the rail's capacitance and idle current from
model/rail_cap.sp, which held the rail at 6.0 V with en low. Once tb_discharge
was in the macro, that deck read 552.5 pF at 1 MHz and 725.6 pF at 10 kHz at
tt (``signoff sim runs/rail_cap.toml rail_cap --corner tt``, schematic
blocks with the extracted core), against 503.8 pF before the change (model
bench at tt, doc/runs/train.txt).

2. Cause
--------

With en low the legs conduct. The operating point then has the stage
outputs at 0 V under a rail forced to 6.0 V, so stage 4's PMOS switch is
fully on and its flying capacitor joins the rail. The idle current also
carried the rail leg's 0.2 mA. Reading both figures with en high was no
cure either, because the logic's operating point then leaves the clock
gate in a state that attaches the same capacitor (546.6 pF at both
frequencies).

3. Fix
------

The idle current is read with en high at 6.0 V, where the legs are off
(2.106 uA at tt). The capacitance is read with en low and the rail held at
0 V, so the legs and the stages all stand at ground and every stage switch
is off. That gives 504.3 pF at tt in the same run, within 0.1% of the figure
before the change.
