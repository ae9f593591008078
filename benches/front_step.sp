front_step
* ----------------------------------------------------------------------------
* front_step.sp   rail ramp through the trip, divider lag and delay
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param slope       = 1.5e6
.param ramp_start  = 5.7
.param ramp_end    = 6.3
.param t_ramp      = 1u
vsupply   vdd           0    {vdd}
vrail     vhv           0    pwl(0 {ramp_start} {t_ramp} {ramp_start}
+                                {t_ramp+(ramp_end-ramp_start)/slope} {ramp_end})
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

* one kit standard-cell input
cload     out 0 3f

* ============================================================================
* Measures
* ============================================================================
.control
* regulation case: the rail rises from its lowest regulated level
tran 0.2n 1.8u
meas tran supply  find v(vdd) at=0.9u
meas tran rail_dc find v(vhv) at=0.9u
meas tran fb_dc   find v(fb) at=0.9u
let half     = 0.5*supply
let fb_trip  = 6.0*fb_dc/rail_dc
meas tran t_rail  when v(vhv)=6.0 rise=1
meas tran t_fb    when v(fb)=$&fb_trip rise=1
meas tran t_out   when v(out)=$&half rise=1 td=0.9u
let fb_lag_ns = (t_fb - t_rail)*1e9
let delay_ns  = (t_out - t_rail)*1e9
echo "fb_lag_ns = $&fb_lag_ns"
echo "delay_ns = $&delay_ns"

* long ramp from 4.5 V, as at start-up
alterparam ramp_start = 4.5
reset
tran 0.2n 2.6u
meas tran rail_dc find v(vhv) at=0.9u
meas tran fb_dc   find v(fb) at=0.9u
let fb_trip  = 6.0*fb_dc/rail_dc
meas tran t_rail  when v(vhv)=6.0 rise=1
meas tran t_fb    when v(fb)=$&fb_trip rise=1
let fb_lag_long_ns = (t_fb - t_rail)*1e9
echo "fb_lag_long_ns = $&fb_lag_long_ns"
.endc
.end
