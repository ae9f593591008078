Planted layout fault refused by its own build
=============================================

1. Failure
----------

The fault pair_drain_via (tests/faults/pair_drain_via.patch), built with
``make layout extracted``, was reported as "the fault's build failed, which
is no catch" by ``signoff run signoff/tb_comp.toml``.

2. Cause
--------

``make extracted`` runs ``signoff extract``, which matches the layout
against the schematic and exits 1 on a mismatch. The faulted layout
therefore stopped the build before the lvs check could catch it.

3. Fix
------

The fault is built with ``make layout``, as the pump core's mim_via fault
is. The lvs check then fails on the faulted copy (M3 with one finger of W 8
on diode), and the run ends in SIGNOFF PASS with the fault caught.
