sink
* ----------------------------------------------------------------------------
* sink.sp   sink current against output voltage, on high and low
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
* Sweeps and measures
* ============================================================================
.control
save i(velec) v(vdd) v(istim) v(xdut.vcb) v(xdut.input_drain) v(xdut.output_drain)
dc velec 0.1 5.6 0.01

* Figures come from currents and node voltages alone: the extraction
* renumbers devices, so their parameters are read in sink_devices.sp, on
* the schematic.
let sink_ua = -i(velec)*1e6

meas dc sink_max    max  sink_ua from=0.8 to=5.5
meas dc sink_min    min  sink_ua from=0.8 to=5.5
meas dc i_0v8       find sink_ua at=0.8
meas dc i_3v0       find sink_ua at=3.0
meas dc i_4v0       find sink_ua at=4.0
meas dc i_5v0       find sink_ua at=5.0
meas dc i_5v5       find sink_ua at=5.5
meas dc drain_0v8   find v(xdut.output_drain) at=0.8
meas dc drain_5v5   find v(xdut.output_drain) at=5.5
meas dc input_3v0   find v(xdut.input_drain)  at=3.0
meas dc pin_3v0     find v(istim)             at=3.0
meas dc vcb_3v0     find v(xdut.vcb)          at=3.0
meas dc vdd_3v0     find v(vdd)               at=3.0
let knee_level = i_3v0*0.99
meas dc knee_1pct   when sink_ua=$&knee_level rise=1

* Mirror ratio against the current that reaches the pin (istim less the shunt)
let input_ua        = 10 - pin_3v0/100e6*1e6
let ratio_error_pct = (i_3v0/(10*input_ua) - 1)*100
let variation_pct   = (sink_max - sink_min)/sink_min*100

* Every figure comes from a measure of this run, so one that failed prints
* nothing and its row fails.
let i_0v8_ua          = i_0v8
let i_3v0_ua          = i_3v0
let i_4v0_ua          = i_4v0
let i_5v0_ua          = i_5v0
let i_5v5_ua          = i_5v5
let output_drain_0v8_mv = drain_0v8*1e3
let output_drain_rise_mv = (drain_5v5 - drain_0v8)*1e3
let input_drain_mv    = input_3v0*1e3
let istim_pin_v       = pin_3v0
let istim_headroom_v  = vdd_3v0 - pin_3v0
let vcb_headroom_v    = vdd_3v0 - vcb_3v0
let compliance_1pct_v = knee_1pct
echo "variation_pct = $&variation_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "i_0v8_ua = $&i_0v8_ua"
echo "i_3v0_ua = $&i_3v0_ua"
echo "i_4v0_ua = $&i_4v0_ua"
echo "i_5v0_ua = $&i_5v0_ua"
echo "i_5v5_ua = $&i_5v5_ua"
echo "output_drain_0v8_mv = $&output_drain_0v8_mv"
echo "output_drain_rise_mv = $&output_drain_rise_mv"
echo "input_drain_mv = $&input_drain_mv"
echo "istim_pin_v = $&istim_pin_v"
echo "istim_headroom_v = $&istim_headroom_v"
echo "vcb_headroom_v = $&vcb_headroom_v"
echo "compliance_1pct_v = $&compliance_1pct_v"
wrdata sink_curve.dat sink_ua

* On low: no current from elec over the whole sweep beyond leakage
alter von dc = 0
dc velec 0.7 5.6 0.01
let off_na = abs(i(velec))*1e9
meas dc off_peak    max  off_na
let off_leak_na = off_peak
echo "off_leak_na = $&off_leak_na"
.endc
.end
