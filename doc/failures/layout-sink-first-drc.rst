Sink layout: metal spacing at the replica and tap distance
==========================================================

1. Failure
----------

The first sign-off of the drawn sink, with LVS clean, failed DRC
(``signoff run signoff/tb_sink.toml``, layout not kept). The table below
gives the violations of each deck.

==========  ==============================================  ==========
Deck        Rule                                            Violations
==========  ==============================================  ==========
KLayout     m1.2, met1 spacing                              2
Magic       met1.2, met1 spacing                            16
Magic       LU.2, n-diffusion more than 15 um from a p-tap  29
Magic       LU.3, p-diffusion more than 15 um from an n-tap 5
==========  ==============================================  ==========

2. Cause
--------

The spacing errors lay at the two replica halves of the mirror row. Their
drain strips ran upwards to a via above the diffusion and passed 0.05 um
from the end of the gate contact, which spans the whole 10 um gate.

The tap errors lay in the mirror units (W 36) and in the bias, switch
and compensation devices. These had no ring of their own, and the group
rings lay up to 25 um from the middle of the tallest devices.

3. Fix
------

The replica's drain strip runs downwards to its via instead, clear of the
gate contact. Every low-voltage device now has the generator's tap ring of
its own, without metal, so the risers and strip extensions still cross it.
The mirror row pitch grew from 12 to 13 um for the rings. Both decks then
report no violation.
