comp_delay
* ----------------------------------------------------------------------------
* comp_delay.sp   comparator delay at 10 mV overdrive, block alone
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
* nbias comes from 1.5 uA into a W 2 L 4 diode, the reference device of
* tb_bias. A tail unit then carries about 1.1 uA at every corner, where
* tb_bias gives 1.0 uA at tt, 0.76 uA at ss and 1.42 uA at ff.
.param step_mode  = 0
.param rise_level = 1.21
.param fall_level = 1.18
vsupply  vdd           0      {vdd}
ibias    vdd           nbias  1.5u
xdiode   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vref     ref_source    0      1.2
rref     ref_source    inn    10k

* slow ramp for the trips, or steps of 10 mV overdrive for the delay
vinput   input_source  0      pwl(0 1.18 2u 1.18 22u 1.22 24u 1.22 44u 1.18)
vstep    step_source   0      pwl(0 1.18 1u 1.18 1.001u {rise_level} 2u {rise_level}
+                                 2.001u {fall_level} 3u {fall_level})
binput   inp_source    0      v = {step_mode} ? v(step_source) : v(input_source)
rinput   inp_source    inp    10k

* ============================================================================
* Comparator and its load
* ============================================================================
* cload stands for the route to the clock gate and its input.
xcomp    inp inn nbias out vdd 0 tb_comp
cload    out 0 5f

* ============================================================================
* Measures
* ============================================================================
.control
tran 10n 44u 0 10n
meas tran supply  find v(vdd) at=1u
let half = 0.5*supply
meas tran t_rise  when v(out)=$&half rise=1 td=2u
meas tran rise    find v(inp) at=t_rise
meas tran t_fall  when v(out)=$&half fall=1 td=24u
meas tran fall    find v(inp) at=t_fall
let offset_mv     = (rise - 1.2)*1000
let hysteresis_mv = (rise - fall)*1000
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
set rise_threshold = $&rise
set fall_threshold = $&fall
set half_supply    = $&half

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
let delay_ns      = delay_rise_ns gt delay_fall_ns ? delay_rise_ns : delay_fall_ns
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
