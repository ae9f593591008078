sink_edge
* ----------------------------------------------------------------------------
* sink_edge.sp   edge charge of one pulse into the electrode model
* ----------------------------------------------------------------------------
.param on_at = 2u
.param width = 20u

* ============================================================================
* Sources
* ============================================================================
vsupply   vdd       0         {vdd}
von       on_source 0         pwl(0 0 {on_at} 0 {on_at+1n} {vdd} {on_at+width} {vdd} {on_at+width+1n} 0)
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

.tran 1n {on_at+width+4u} 0 1n

.control
save v(vdd) v(on) v(elec) v(istim) v(xdut.vcb) i(vmeas) i(vsupply)
+ @m.xdut.xmin.msky130_fd_pr__nfet_01v8[id]
run

let half   = 0.5*v(vdd)[0]
let idd    = -i(vsupply)
let i_in   = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[id]
meas tran t_on  when v(on)=$&half rise=1
meas tran t_off when v(on)=$&half fall=1

* Windows
* The ideal pulse is a rectangle from t_on to t_off of the settled current.
* Each edge is judged in its own window against a reference taken where the
* transients are over, at the middle of the straight line the current follows
* as the electrode charges, so a linear drift adds nothing.
let on_start   = t_on - 0.5u
let on_end     = t_on + 10u
let on_ref     = t_on + 5u
let on_ref_in  = t_on + 4.75u
let off_start  = t_off - 2u
let off_ref    = t_off - 1u
let off_end    = t_off + 3u

* Edge charge
meas tran q_on       integ i(vmeas) from=$&on_start  to=$&on_end
meas tran i_on_ref   find  i(vmeas) at=$&on_ref
meas tran q_off      integ i(vmeas) from=$&off_start to=$&off_end
meas tran i_off_ref  find  i(vmeas) at=$&off_ref

* Mirror-gate kick
* The input unit carries istim less what the mirror gate stores, so its excess
* over the settled current is the charge the gate gives up (or takes back
* when negative). Ten times that reaches elec while the output conducts, so
* the turn-off window ends where the output current falls below 1 uA.
meas tran t_stop     when  i(vmeas)=1u fall=1 td=$&t_off
meas tran k_on       integ i_in     from=$&on_start  to=$&on_end
meas tran i_in_on    find  i_in     at=$&on_ref_in
meas tran k_off      integ i_in     from=$&off_start to=$&t_stop
meas tran i_in_off   find  i_in     at=$&off_ref

* Operating figures
meas tran charge     integ i(vmeas) from=$&t_on      to=$&off_end
meas tran idd_idle   avg   idd      from=0.5u        to=1.5u
meas tran idd_pulse  avg   idd      from=$&on_ref    to=$&off_ref
meas tran leak_idle  avg   i(vmeas) from=0.5u        to=1.5u
meas tran elec_end   find  v(elec)  at=$&off_ref
meas tran vcb_idle   find  v(xdut.vcb) at=1.5u
meas tran vcb_min    min   v(xdut.vcb) from=$&t_on   to=$&on_end

let edge_on_pc      = (q_on  - i_on_ref*(on_end - t_on))*1e12
let edge_off_pc     = (q_off - i_off_ref*(t_off - off_start))*1e12
let edge_charge_pc  = edge_on_pc + edge_off_pc
let edge_charge_abs_pc = abs(edge_charge_pc)
let kick_on_pc      = 10*(k_on  - i_in_on*(on_end - on_start))*1e12
let kick_off_pc     = 10*(k_off - i_in_off*(t_stop - off_start))*1e12
let kick_pc         = kick_on_pc + kick_off_pc

* The cascode gates draw their charge from vcb, not from istim, so the rest of
* the edge charge is what their drive costs: the turn-on and turn-off delays,
* the droop of vcb, and the charge of output_drain and the elec node.
let gate_drive_pc   = edge_charge_pc - kick_pc

let charge_nc       = charge*1e9
let i_end_ua        = i_off_ref*1e6
let idd_idle_ua     = idd_idle*1e6
let idd_pulse_ua    = idd_pulse*1e6
let leak_idle_na    = leak_idle*1e9
let elec_end_v      = elec_end
let vcb_droop_mv    = (vcb_idle - vcb_min)*1e3
let stop_ns         = (t_stop - t_off)*1e9
echo "edge_charge_pc = $&edge_charge_pc"
echo "edge_charge_abs_pc = $&edge_charge_abs_pc"
echo "edge_on_pc = $&edge_on_pc"
echo "edge_off_pc = $&edge_off_pc"
echo "kick_pc = $&kick_pc"
echo "kick_on_pc = $&kick_on_pc"
echo "kick_off_pc = $&kick_off_pc"
echo "gate_drive_pc = $&gate_drive_pc"
echo "charge_nc = $&charge_nc"
echo "i_end_ua = $&i_end_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_pulse_ua = $&idd_pulse_ua"
echo "leak_idle_na = $&leak_idle_na"
echo "elec_end_v = $&elec_end_v"
echo "vcb_droop_mv = $&vcb_droop_mv"
echo "stop_ns = $&stop_ns"
.endc
.end
