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
+ @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas2.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas4.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas5.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas6.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas7.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas8.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas9.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas10.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vdsat]
dc velec 0.1 5.6 0.01

* Sink current, and impact-ionisation current (isub) of the ten cascode units
let sink_ua  = -i(velec)*1e6
let body_na  = (@m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas2.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas4.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas5.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas6.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas7.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas8.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas9.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas10.msky130_fd_pr__nfet_g5v0d10v5[isub])*1e9
let margin_cascode_mv = (@m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1e3
let margin_mirror_mv  = (@m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vdsat])*1e3

meas dc sink_max    max  sink_ua from=0.8 to=5.5
meas dc sink_min    min  sink_ua from=0.8 to=5.5
meas dc i_0v8       find sink_ua at=0.8
meas dc i_3v0       find sink_ua at=3.0
meas dc i_4v0       find sink_ua at=4.0
meas dc i_5v0       find sink_ua at=5.0
meas dc i_5v5       find sink_ua at=5.5
meas dc body_0v8    find body_na at=0.8
meas dc body_3v0    find body_na at=3.0
meas dc body_4v0    find body_na at=4.0
meas dc body_5v0    find body_na at=5.0
meas dc body_5v5    find body_na at=5.5
meas dc sat_cascode find margin_cascode_mv at=0.8
meas dc sat_mirror  find margin_mirror_mv  at=0.8
meas dc pin_3v0     find v(istim)          at=3.0
meas dc vcb_3v0     find v(xdut.vcb)       at=3.0
meas dc vdd_3v0     find v(vdd)            at=3.0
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
let ibody_0v8_na      = body_0v8
let ibody_3v0_na      = body_3v0
let ibody_4v0_na      = body_4v0
let ibody_5v0_na      = body_5v0
let ibody_5v5_na      = body_5v5
let sat_cascode_mv    = sat_cascode
let sat_mirror_mv     = sat_mirror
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
echo "ibody_0v8_na = $&ibody_0v8_na"
echo "ibody_3v0_na = $&ibody_3v0_na"
echo "ibody_4v0_na = $&ibody_4v0_na"
echo "ibody_5v0_na = $&ibody_5v0_na"
echo "ibody_5v5_na = $&ibody_5v5_na"
echo "sat_cascode_mv = $&sat_cascode_mv"
echo "sat_mirror_mv = $&sat_mirror_mv"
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
