* ----------------------------------------------------------------------------
* stress.inc   saved nodes for the MIM and junction prints
* ----------------------------------------------------------------------------
.save v(vdd) v(vhv) v(xdut.mid) v(xdut.fb) v(xdut.xdiv.tap1)
.save v(xdut.xcore.ph) v(xdut.xcore.phb)
.save v(xdut.pump1) v(xdut.pump2) v(xdut.pump3)
.save v(xdut.xcore.dnw1) v(xdut.xcore.dnw2) v(xdut.xcore.dnw3) v(xdut.xcore.dnw4)
.save v(xdut.xcore.fly1_a) v(xdut.xcore.fly1_b) v(xdut.xcore.pwell1_a) v(xdut.xcore.pwell1_b) v(xdut.xcore.nwell1_a) v(xdut.xcore.nwell1_b)
.save v(xdut.xcore.fly2_a) v(xdut.xcore.fly2_b) v(xdut.xcore.pwell2_a) v(xdut.xcore.pwell2_b) v(xdut.xcore.nwell2_a) v(xdut.xcore.nwell2_b)
.save v(xdut.xcore.fly3_a) v(xdut.xcore.fly3_b) v(xdut.xcore.pwell3_a) v(xdut.xcore.pwell3_b) v(xdut.xcore.nwell3_a) v(xdut.xcore.nwell3_b)
.save v(xdut.xcore.fly4_a) v(xdut.xcore.fly4_b) v(xdut.xcore.pwell4_a) v(xdut.xcore.pwell4_b) v(xdut.xcore.nwell4_a) v(xdut.xcore.nwell4_b)
