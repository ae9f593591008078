sink_settle
* ----------------------------------------------------------------------------
* sink_settle.sp   sink turn-on into the electrode model
* ----------------------------------------------------------------------------
.param on_at = 1u
.param width = 20u

* ============================================================================
* Sources
* ============================================================================
vsupply   vdd       0         {vdd}
von       on_source 0         pwl(0 0 {on_at} 0 {on_at+1n} {vdd})
ron       on_source on        1k

* Current DAC output: 10 uA with 100 MOhm
iistim    0         istim     10u
rshunt    istim     0         100meg

* ============================================================================
* Electrode model on a 6.0 V rail
* ============================================================================
vrail     vhv       0         6.0
racc      vhv       e_access  30k
rdl       e_access  e_layer   50k
cdl       e_access  e_layer   1.14n
vmeas     e_layer   elec      0

* ============================================================================
* Sink
* ============================================================================
xdut      istim elec on vdd 0 tb_sink

.tran 1n {on_at+width+1u} 0 1n

.control
save v(vdd) v(on) v(elec) v(istim) i(vmeas) i(vsupply)
run

let half   = 0.5*v(vdd)[0]
let idd    = -i(vsupply)
meas tran t_edge   when v(on)=$&half rise=1
let t_mid  = t_edge + 10u
let t_end  = t_edge + 20u
meas tran i_end    find  i(vmeas) at=$&t_end
meas tran charge   integ i(vmeas) from=$&t_edge to=$&t_end
meas tran idd_off  avg   idd      from=0.2u to=0.9u
meas tran idd_on   avg   idd      from=$&t_mid to=$&t_end
meas tran leak_off avg   i(vmeas) from=0.2u to=0.9u
meas tran elec_end find  v(elec)  at=$&t_end

* Settling time is taken to the last sample more than 1% away from the current
* at 20 us. Samples before the edge count as away, so a sink that never turns
* on reports the whole window.
let window  = time le t_end
let away    = abs(i(vmeas)/i_end - 1) gt 0.01
let last    = vecmax(away * window * time)
let settle_ns = (last - t_edge)*1e9

let i_20us_ua   = i_end*1e6
let charge_nc   = charge*1e9
let idd_off_na  = idd_off*1e9
let idd_on_na   = idd_on*1e9
let leak_off_na = leak_off*1e9
let elec_20us_v = elec_end
echo "settle_ns = $&settle_ns"
echo "i_20us_ua = $&i_20us_ua"
echo "charge_nc = $&charge_nc"
echo "idd_off_na = $&idd_off_na"
echo "idd_on_na = $&idd_on_na"
echo "leak_off_na = $&leak_off_na"
echo "elec_20us_v = $&elec_20us_v"
.endc
.end
