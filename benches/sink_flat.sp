sink_flat
* ----------------------------------------------------------------------------
* sink_flat.sp   sink current from 0.8 to 5.5 V, currents only
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
vsupply   vdd       0       {vdd}
von       on_source 0       {vdd}
ron       on_source on      1k

* Current DAC output: 10 uA with 100 MOhm
iistim    0         istim   10u
rshunt    istim     0       100meg

velec     elec      0       3

* ============================================================================
* Sink
* ============================================================================
xdut      istim elec on vdd 0 tb_sink

* ============================================================================
* Sweep and measures
* ============================================================================
.control
save i(velec) v(istim)
dc velec 0.1 5.6 0.01

let sink_ua = -i(velec)*1e6
meas dc sink_max  max  sink_ua from=0.8 to=5.5
meas dc sink_min  min  sink_ua from=0.8 to=5.5
meas dc i_0v8     find sink_ua at=0.8
meas dc i_3v0     find sink_ua at=3.0
meas dc i_5v5     find sink_ua at=5.5
meas dc pin_3v0   find v(istim) at=3.0

let variation_pct = (sink_max - sink_min)/sink_min*100
let input_ua      = 10 - pin_3v0/100e6*1e6
let ratio_error_pct = (i_3v0/(10*input_ua) - 1)*100
let i_0v8_ua      = i_0v8
let i_3v0_ua      = i_3v0
let i_5v5_ua      = i_5v5
echo "variation_pct = $&variation_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "i_0v8_ua = $&i_0v8_ua"
echo "i_3v0_ua = $&i_3v0_ua"
echo "i_5v5_ua = $&i_5v5_ua"
.endc
.end
