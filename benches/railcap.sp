railcap
* ----------------------------------------------------------------------------
* railcap.sp   rail capacitance and mid-plate level
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
* The rail is ramped at 1 V/us through 10 Ohm, so the capacitor draws
* 0.5 mA and the bleeder's 0.15 uA is lost in it.
vramp   ramp  0    pwl(0 0 1u 0 7u 6 60u 6)
rramp   ramp  vhv  10

* ============================================================================
* Capacitor
* ============================================================================
xdut    vhv mid 0 tb_railcap

* ============================================================================
* Measures
* ============================================================================
.control
tran 20n 60u
meas tran ramp_ua  avg i(vramp) from=3u to=5u
let rail_pf = -ramp_ua / 1e6 * 1e12
meas tran mid_v    find v(mid) at=50u
meas tran rail_v   find v(vhv) at=50u
let mid_ratio = mid_v / rail_v
echo "rail_pf = $&rail_pf"
echo "mid_ratio = $&mid_ratio"
.endc

.end
