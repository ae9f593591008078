* ----------------------------------------------------------------------------
* discharge_preset.inc   rail, pump and electrode preset for a discharge
* ----------------------------------------------------------------------------
* The deck sets vhv_start, vhv_step and charge_v. Every pump node stands on the line
* from vdd to the rail, as with ph low and phb high, and the double layer
* holds charge_v.
.ic v(vhv)={vhv_start} v(xdut.mid)={vhv_start/2}
+ v(e_access)={vhv_start} v(e_layer)={vhv_start-charge_v} v(elec)={vhv_start-charge_v}
+ v(xdut.pump1)={vdd+1*vhv_step} v(xdut.pump2)={vdd+2*vhv_step} v(xdut.pump3)={vdd+3*vhv_step}
+ v(xdut.xcore.fly1_a)={vdd+0*vhv_step} v(xdut.xcore.fly1_b)={vdd+1*vhv_step}
+ v(xdut.xcore.fly2_a)={vdd+1*vhv_step} v(xdut.xcore.fly2_b)={vdd+2*vhv_step}
+ v(xdut.xcore.fly3_a)={vdd+2*vhv_step} v(xdut.xcore.fly3_b)={vdd+3*vhv_step}
+ v(xdut.xcore.fly4_a)={vdd+3*vhv_step} v(xdut.xcore.fly4_b)={vdd+4*vhv_step}
