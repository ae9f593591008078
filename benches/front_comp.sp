front_comp
* ----------------------------------------------------------------------------
* front_comp.sp   comparator thresholds, delay and supply current
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param step_mode  = 0
.param rise_level = 1.21
.param fall_level = 1.18
vsupply      vdd           0         {vdd}
vcomp_supply vdd           comp_vdd  0
vbias_supply vdd           bias_vdd  0
vref         ref_source    0         1.2
rref         ref_source    inn       10k
venable      enable_source 0         {vdd}
renable      enable_source en        1k

* slow ramp for the thresholds, or steps of 10 mV overdrive for the delay
vinput input_source 0 pwl(0 1.18 2u 1.18 22u 1.22 24u 1.22 44u 1.18)
vstep  step_source  0 pwl(0 1.18 1u 1.18 1.001u {rise_level} 2u {rise_level}
+                         2.001u {fall_level} 3u {fall_level})
binput inp_source   0 v = {step_mode} ? v(step_source) : v(input_source)
rinput inp_source   inp 10k

* ============================================================================
* Comparator and bias
* ============================================================================
xbias en nbias bias_ok bias_vdd 0 tb_bias
xcomp inp inn nbias out comp_vdd 0 tb_comp
cload out 0 3f

* ============================================================================
* Measures
* ============================================================================
.control
* thresholds at fb
tran 10n 44u 0 10n
meas tran supply   find v(vdd) at=1u
let half = 0.5*supply
meas tran t_rise   when v(out)=$&half rise=1 td=2u
meas tran rise     find v(inp) at=t_rise
meas tran t_fall   when v(out)=$&half fall=1 td=24u
meas tran fall     find v(inp) at=t_fall
meas tran low_comp  avg i(vcomp_supply) from=1u to=2u
meas tran low_bias  avg i(vbias_supply) from=1u to=2u
meas tran high_comp avg i(vcomp_supply) from=23u to=24u
meas tran high_bias avg i(vbias_supply) from=23u to=24u
let offset_mv          = (rise - 1.2)*1000
let hysteresis_rail_mv = 5*(rise - fall)*1000
let supply_low         = low_comp + low_bias
let supply_high        = high_comp + high_bias
let supply_ua          = 1e6*(supply_low gt supply_high ? supply_low : supply_high)
echo "offset_mv = $&offset_mv"
echo "hysteresis_rail_mv = $&hysteresis_rail_mv"
echo "supply_ua = $&supply_ua"
set rise_threshold = $&rise
set fall_threshold = $&fall
set half_supply    = $&half

* steps to 10 mV past each threshold
let rise_target = rise + 0.01
let fall_target = fall - 0.01
alterparam step_mode  = 1
alterparam rise_level = $&rise_target
alterparam fall_level = $&fall_target
reset
tran 0.1n 3u
meas tran t_in_rise  when v(inp)=$rise_threshold rise=1
meas tran t_out_rise when v(out)=$half_supply rise=1 td=1u
meas tran t_in_fall  when v(inp)=$fall_threshold fall=1 td=1.5u
meas tran t_out_fall when v(out)=$half_supply fall=1 td=2u
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
