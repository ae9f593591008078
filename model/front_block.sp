front_block
* ----------------------------------------------------------------------------
* front_block.sp   trips, delay and bias start for the model
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
* The rail holds at rail_low while en rises, ramps to rail_high, holds for
* 0.5 us and ramps back. The first run sweeps 3.0 to 7.0 V at 1.5 V/us, near
* the rail's slope at a trip, which times the comparator and finds the trips
* roughly wherever they are. The second run crosses them at 20 mV/us, where
* fb moves 0.15 mV during the comparator's decision.
.param slope     = 1.5e6
.param rail_low  = 3.0
.param rail_high = 7.0
.param t_start   = 2u
.param en_at     = 0.2u
.param t_top     = {t_start+(rail_high-rail_low)/slope}
.param t_end     = {t_top+0.5u+(rail_high-rail_low)/slope}
vsupply   vdd           0    {vdd}
vrail     vhv           0    pwl(0 {rail_low} {t_start} {rail_low} {t_top} {rail_high}
+                                {t_top+0.5u} {rail_high} {t_end} {rail_low})
vref      ref_source    0    1.2
rref      ref_source    inn  10k
venable   enable_source 0    pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
renable   enable_source en   1k

* ============================================================================
* Front end
* ============================================================================
xdivider  vhv fb 0 tb_divider
xbias     en nbias bias_ok vdd 0 tb_bias
xcomp     fb inn nbias out vdd 0 tb_comp

* one kit standard-cell input and the wire to it
cload     out 0 13f

* ============================================================================
* Runs and figures
* ============================================================================
.control
save v(vdd) v(vhv) v(fb) v(en) v(bias_ok) v(out) i(vrail)

* the .param defaults, which the fast sweep runs at
set fast_low   = 3.0
set fast_high  = 7.0
set fast_slope = 1.5e6

* fast sweep
tran 0.5n 8u
meas tran supply    find v(vdd) at=1u
let half = 0.5*supply
meas tran t_en      when v(en)=$&half rise=1
meas tran t_ok      when v(bias_ok)=$&half rise=1
meas tran t_wake    when v(out)=$&half fall=1
meas tran t_up      when v(out)=$&half rise=1 td=2u
meas tran t_down    when v(out)=$&half fall=1 td=2u
let t_top_fast = 2u + ($fast_high - $fast_low)/$fast_slope
let rise_fast  = $fast_low + (t_up - 2u)*$fast_slope
let fall_fast  = $fast_high - (t_down - t_top_fast - 0.5u)*$fast_slope
let bias_ok_us = (t_ok - t_en)*1e6
let cmp_wake_us = (t_wake - t_en)*1e6
echo "bias_ok_us = $&bias_ok_us"
echo "cmp_wake_us = $&cmp_wake_us"
set t_up_value   = "$&t_up"
set t_down_value = "$&t_down"
set half_value   = "$&half"

* slow sweep across the trips found
let low_slow   = fall_fast - 0.1
let high_slow  = rise_fast + 0.1
let ramp_slow  = (high_slow - low_slow)/20e3
let t_end_slow = 2.5u + 2*ramp_slow
let t_top_slow = 2u + ramp_slow
set t_top_value = "$&t_top_slow"
alterparam slope     = 20e3
alterparam rail_low  = $&low_slow
alterparam rail_high = $&high_slow
reset
tran 10n $&t_end_slow
meas tran t_rise  when v(out)=$half_value rise=1 td=2u
meas tran rise    find v(vhv) at=t_rise
meas tran t_fall  when v(out)=$half_value fall=1 td=$t_top_value
meas tran fall    find v(vhv) at=t_fall
meas tran rail_dc find v(vhv)    at=1.5u
meas tran fb_dc   find v(fb)     at=1.5u
meas tran i_dc    find i(vrail)  at=1.5u
let trip_rise_v   = rise
let trip_fall_v   = fall
let divider_ratio = fb_dc/rail_dc
let divider_mohm  = -rail_dc/i_dc/1e6
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "divider_ratio = $&divider_ratio"
echo "divider_mohm = $&divider_mohm"

* delays on the fast sweep, from the rail crossing each slow trip
let t_up_fast      = $t_up_value
let t_down_fast    = $t_down_value
let cross_up       = 2u + (rise - $fast_low)/$fast_slope
let cross_down     = 2u + ($fast_high - $fast_low)/$fast_slope + 0.5u + ($fast_high - fall)/$fast_slope
let delay_rise_ns  = (t_up_fast - cross_up)*1e9
let delay_fall_ns  = (t_down_fast - cross_down)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
