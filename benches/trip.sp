trip
* ----------------------------------------------------------------------------
* trip.sp   rising trip of divider and comparator, quasi-static
* ----------------------------------------------------------------------------

* signoff runs ngspice in HSPICE compatibility mode, where .dc solves every
* point afresh and can land on either branch of the hysteresis. The rail is
* therefore ramped slowly in a transient, which keeps the comparator's state:
* 10 mV/us at the rail moves fb 0.1 mV during a 50 ns decision. The rail
* first rises from 3.0 V at 0.93 V/us and ends with a fall back to 3.0 V,
* so a trip far outside the window still gives a figure. On that fast ramp
* it reads about 0.2 V high (a 4.8 V trip prints 5.0 V).

* ============================================================================
* Sources
* ============================================================================
.param rail_start = 3.00
.param rail_low   = 5.80
.param rail_high  = 6.20
vsupply   vdd           0    {vdd}
vrail     vhv           0    pwl(0 {rail_start} 2u {rail_start} 5u {rail_low} 45u {rail_high}
+                                47u {rail_high} 87u {rail_low} 90u {rail_start})
vref      ref_source    0    1.2
rref      ref_source    inn  10k
venable   enable_source 0    {vdd}
renable   enable_source en   1k

* ============================================================================
* Front end
* ============================================================================
xdivider  vhv fb 0 tb_divider
xbias     en nbias bias_ok vdd 0 tb_bias
xcomp     fb inn nbias out vdd 0 tb_comp
cload     out 0 5f

* ============================================================================
* Sweep and measures
* ============================================================================
.control
tran 10n 90u 0 10n

meas tran supply    find v(vdd) at=1u
let half = 0.5*supply
meas tran ok_level  find v(bias_ok) at=1u
meas tran out_start find v(out) at=1.9u
meas tran t_rise    when v(out)=$&half rise=1 td=2u
meas tran rise      find v(vhv) at=t_rise
meas tran t_fall    when v(out)=$&half fall=1 td=47u
meas tran fall      find v(vhv) at=t_fall

* A ramp that starts on the upper branch gives no figure.
if out_start > half
  echo "trip: out was high before the ramp"
  unlet rise
end
let rise_v        = rise
let hysteresis_mv = (rise - fall)*1000
echo "rise_v = $&rise_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "bias_ok_v = $&ok_level"
.endc
.end
