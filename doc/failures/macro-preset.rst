Whole-macro preset near regulation
==================================

1. Failure
----------

The figures below are schematic. The first reg run at tt and 100 uA
(``signoff sim`` of benches/reg.sp, and ngspice alone on a copy of its run
deck cut to 1.5 us and 0.66 us) preset the rail, the rail capacitor's mid
plate and the three inter-stage nodes by .ic, and left the flying nodes to
the operating point. The first nanosecond of the transient then took more
than four minutes of CPU time. With the rail and mid plate preset alone, the
pump's nodes sat at an operating point far from any pumping state (pump1 was
driven below ground), the solver needed 27 iterations a time point, and the
run reached 0.66 us in 170 s.

2. Cause
--------

With en low, ph is low and phb high, so each stage's fly_a sits at its input
and fly_b at its output. An operating point that does not respect that puts
large forward currents through the switches and their dynamic-bulk devices
the moment the transient starts.

3. Fix
------

benches/macro_preset.inc presets every pump node as it stands with ph low and
phb high: stage k has fly_a at vdd + (k - 1) s and fly_b at vdd + k s, with
s = (vhv - vdd) / 4. reg at tt and 100 uA (``signoff sim signoff/therapyboost.toml reg
--corner tt --at iload=1e-4``, schematic) then ran 16 us in about three
minutes.
