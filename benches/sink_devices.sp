sink_devices
* ----------------------------------------------------------------------------
* sink_devices.sp   cascode body current and saturation margins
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
save i(velec)
+ @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas2.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas4.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas5.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas6.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas7.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas8.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas9.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xdut.xmcas10.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vdsat]
dc velec 0.1 5.6 0.01

* Impact-ionisation current (isub) of the ten cascode units
let body_na  = (@m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas2.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas4.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas5.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas6.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas7.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas8.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ + @m.xdut.xmcas9.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.xmcas10.msky130_fd_pr__nfet_g5v0d10v5[isub])*1e9
let margin_cascode_mv = (@m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmcas1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1e3
let margin_mirror_mv  = (@m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmout1.msky130_fd_pr__nfet_01v8[vdsat])*1e3

meas dc body_0v8    find body_na at=0.8
meas dc body_3v0    find body_na at=3.0
meas dc body_4v0    find body_na at=4.0
meas dc body_5v0    find body_na at=5.0
meas dc body_5v5    find body_na at=5.5
meas dc sat_cascode find margin_cascode_mv at=0.8
meas dc sat_mirror  find margin_mirror_mv  at=0.8

let ibody_0v8_na      = body_0v8
let ibody_3v0_na      = body_3v0
let ibody_4v0_na      = body_4v0
let ibody_5v0_na      = body_5v0
let ibody_5v5_na      = body_5v5
let sat_cascode_mv    = sat_cascode
let sat_mirror_mv     = sat_mirror
echo "ibody_0v8_na = $&ibody_0v8_na"
echo "ibody_3v0_na = $&ibody_3v0_na"
echo "ibody_4v0_na = $&ibody_4v0_na"
echo "ibody_5v0_na = $&ibody_5v0_na"
echo "ibody_5v5_na = $&ibody_5v5_na"
echo "sat_cascode_mv = $&sat_cascode_mv"
echo "sat_mirror_mv = $&sat_mirror_mv"
.endc
.end
