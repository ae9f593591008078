Model bench past its limit with every block extracted
=====================================================

1. Failure
----------

In the CI run of commit 07fde4d the command of bench model at ss had not
finished after its 30 minutes, so model_agreement, model_fail_1ma and
model_trip had no figure at ss, and the fault divider_unit_model could not
be judged. In the run of commit 81b605d, with the same design, the same
command finished within the limit.

2. Cause
--------

The model bench makes a transistor start-up with tb_ctrl's kit cells at
transistor level, beside its block runs. With every block extracted, reg
at 0 uA and startup take close to 50 minutes each, and the model bench
ran while eight of them shared the machine's eight cores.

3. Fix
------

The bench gets 60 minutes, as reg and startup have. In the CI run of
commit fb1c681 the model bench took about 14, 26 and 19 minutes at ff, ss
and tt, read from the times of the first and last files in its run
folders; reg at 0 uA took 33 to 45 minutes and startup 34 to 40 minutes.
All three model rows were met and divider_unit_model was caught. The
model bench at ss thus runs close to the old 30 minutes, and how long it
takes depends on what shares the cores with it.
