biasstart
* ----------------------------------------------------------------------------
* biasstart.sp   tb_bias start-up and restart into tb_comp
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param tedge = 1n
vsupply       vdd            0         {vdd}
vbias_supply  vdd            bias_vdd  0
venable       enable_source  0         pwl(0 0 1u 0 {1u+tedge} {vdd} 6u {vdd} {6u+tedge} 0
+                                          7u 0 {7u+tedge} {vdd})
renable       enable_source  en        1k
vinp          inp            0         1.1
vinn          inn            0         1.2

* ============================================================================
* Bias and its load
* ============================================================================
xbias en nbias bias_ok bias_vdd 0 tb_bias
xcomp inp inn nbias out vdd 0 tb_comp

* One more tb_comp tail unit reads the mirrored current through vprobe.
vprobe vdd probe 0
xprobe probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193

* ============================================================================
* Measures
* ============================================================================
.control
tran 1n 12u

* thresholds
meas tran supply find v(vdd) at=0.5u
let half = 0.5*supply
let low  = 0.1*supply
let high = 0.9*supply

* first enable
meas tran i_final   avg i(vprobe) from=5.5u to=6u
let target = 0.9*i_final
meas tran t_enable  when v(en)=$&half rise=1 td=0.5u
meas tran t_current when i(vprobe)=$&target rise=1 td=1u
meas tran t_ok      when v(bias_ok)=$&half rise=1 td=1u
meas tran i_at_ok   find i(vprobe) at=t_ok
meas tran t_ok_low  when v(bias_ok)=$&low rise=1 td=1u
meas tran t_ok_high when v(bias_ok)=$&high rise=1 td=1u

* settled within 10%
let error = abs(i(vprobe) - i_final)/i_final
meas tran t_settle  when error=0.1 fall=last from=1u to=6u

* disabled
meas tran i_off     avg i(vbias_supply) from=6.8u to=7u
meas tran ok_off    max v(bias_ok) from=6.5u to=7u
meas tran stop      min v(out) from=6.5u to=7u

* second enable after 1 us low
meas tran i_final2   avg i(vprobe) from=11.5u to=12u
let target2 = 0.9*i_final2
meas tran t_enable2  when v(en)=$&half rise=1 td=6.5u
meas tran t_current2 when i(vprobe)=$&target2 rise=1 td=7u
meas tran t_ok2      when v(bias_ok)=$&half rise=1 td=7u

* figures
let t_start_us      = (t_current - t_enable)*1e6
let t_restart_us    = (t_current2 - t_enable2)*1e6
let settle_us       = (t_settle - t_enable)*1e6
let t_ok_us         = (t_ok - t_enable)*1e6
let t_ok_restart_us = (t_ok2 - t_enable2)*1e6
let ok_edge_ns      = (t_ok_high - t_ok_low)*1e9
let ok_fraction     = i_at_ok/i_final
let unit_ua         = i_final*1e6
let off_na          = i_off*1e9
echo "t_start_us = $&t_start_us"
echo "t_restart_us = $&t_restart_us"
echo "settle_us = $&settle_us"
echo "t_ok_us = $&t_ok_us"
echo "t_ok_restart_us = $&t_ok_restart_us"
echo "ok_edge_ns = $&ok_edge_ns"
echo "ok_fraction = $&ok_fraction"
echo "unit_ua = $&unit_ua"
echo "off_na = $&off_na"
echo "ok_off_v = $&ok_off"
echo "stop_v = $&stop"
.endc
.end
