bias_alone
* ----------------------------------------------------------------------------
* bias_alone.sp   tb_bias start-up into one comparator's load
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param tedge = 1n
vsupply       vdd            0         {vdd}
venable       enable_source  0         pwl(0 0 1u 0 {1u+tedge} {vdd})
renable       enable_source  en        1k

* ============================================================================
* Reference and its load
* ============================================================================
* The comparator's seven tail units, hold and stage-2 sinks take nbias;
* one device of their total width stands for them, with 1 pF of wiring.
xdut   en nbias bias_ok vdd 0 tb_bias
vprobe vdd probe 0
xload  probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=13.4 l=4 nf=1
+      ad=3.886 as=3.886 pd=27.38 ps=27.38 nrd=0.0216 nrs=0.0216
cwire  nbias 0 1p

* ============================================================================
* Measures
* ============================================================================
.control
tran 1n 8u
meas tran supply   find v(vdd) at=0.5u
let half = 0.5 * supply
meas tran t_enable when v(en)=$&half rise=1
meas tran t_ok     when v(bias_ok)=$&half rise=1 td=1u
meas tran i_load   avg i(vprobe) from=7u to=8u
let start_us = (t_ok - t_enable) * 1e6
let load_ua  = i_load * 1e6
echo "start_us = $&start_us"
echo "load_ua = $&load_ua"
.endc

.end
