MIM top-plate via on the cap contact
====================================

1. Failure
----------

In a trial of the flying-capacitor unit, two sky130_fd_pr__cap_mim_m3_1
units (W = L = 30 um) were drawn with the kit's Magic generator, and each
top plate was joined to a labelled met5 pad by a via4 array. On the first
unit the via4 sat on a met4 tab beside the MIM contact, on the second it sat
over the middle of the plate, on the contact. The layout was written to GDS,
read back flat and extracted by Magic. The first capacitor's top plate came
out on its label, the second's on an unnamed net. Magic's full rules and the
kit's KLayout deck both passed the trial, so neither DRC catches it.

2. Cause
--------

The top plate is reached through mimcc, the MIM contact, which the
generator draws over the whole plate but 0.2 um at each edge. The kit's
Magic technology declares mimcc not stackable with the other vias, and a
via4 drawn straight over it did not connect in Magic's extraction.

3. Fix
------

The unit is drawn with ccov = -90, so mimcc covers 90% of the plate's width
and leaves a 3 um strip along its left edge. Each unit's via4 sits on a met4
tab over that strip and joins the plate to the met5 strap of its flying
node. The capacitance is that of the whole plate, as before. In the
extracted core every one of the 176 units has its top plate on its flying
node (fly1_a to fly4_b), and LVS matches.
