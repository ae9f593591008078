* ----------------------------------------------------------------------------
* macro_preset.inc   rail and pump nodes preset near regulation
* ----------------------------------------------------------------------------
* Every pump node is preset as it stands with ph low and phb high. A rail
* preset alone left the stage nodes at an operating point far from any
* pumping state, and the first microsecond then took minutes.
.param vhv_preset = 6.0
.param vhv_step   = {(vhv_preset - vdd)/4}
.ic v(vhv)={vhv_preset} v(xdut.mid)={vhv_preset/2}
+ v(xdut.pump1)={vdd+1*vhv_step} v(xdut.pump2)={vdd+2*vhv_step} v(xdut.pump3)={vdd+3*vhv_step}
+ v(xdut.xcore.fly1_a)={vdd+0*vhv_step} v(xdut.xcore.fly1_b)={vdd+1*vhv_step}
+ v(xdut.xcore.fly2_a)={vdd+1*vhv_step} v(xdut.xcore.fly2_b)={vdd+2*vhv_step}
+ v(xdut.xcore.fly3_a)={vdd+2*vhv_step} v(xdut.xcore.fly3_b)={vdd+3*vhv_step}
+ v(xdut.xcore.fly4_a)={vdd+3*vhv_step} v(xdut.xcore.fly4_b)={vdd+4*vhv_step}
