* ----------------------------------------------------------------------------
* pulse.inc   full-scale 20 us pulse into the electrode model
* ----------------------------------------------------------------------------
* The deck that includes this chooses the controller's view.
.include macro_bench.inc
.include macro_preset.inc

.param en_at   = 0.3u
.param stim_at = 4u
.param width   = 20u

* ============================================================================
* Supply and inputs
* ============================================================================
ven      en_src    0         pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
vstim    stim_src  0         pwl(0 0 {stim_at} 0 {stim_at+1n} {vdd} {stim_at+width} {vdd} {stim_at+width+1n} 0)
vtest    test_src  0         0

* ============================================================================
* Electrode model
* ============================================================================
racc     vhv       e_access  30k
rdl      e_access  e_layer   50k
cdl      e_access  e_layer   1.14n
vmeas    e_layer   elec      0

.tran 5n 26u

.control
save v(vhv) v(elec) v(stim) v(ready) v(istim) i(vmeas) i(vvdd)
run

meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_on    when v(stim)=0.9  rise=1
meas tran t_off   when v(stim)=0.9  fall=1
let t_tail = t_off + 1u
meas tran charge    integ i(vmeas)  from=$&t_on to=$&t_tail
meas tran vhv_start find  v(vhv)    at=$&t_on
meas tran elec_min  min   v(elec)   from=$&t_on to=$&t_off
meas tran pin_v     avg   v(istim)  from=$&t_on to=$&t_off
meas tran tail      integ i(vmeas)  from=$&t_off to=$&t_tail
let t_mid = t_on + 10u
meas tran i_mid     find  i(vmeas)  at=$&t_mid

let charge_nc     = charge * 1e9
let shunt_na      = pin_v / 100meg * 1e9
let tail_pc       = tail * 1e12
let i_mid_ua      = i_mid * 1e6
let ready_us      = t_ready * 1e6
print charge_nc tail_pc i_mid_ua vhv_start elec_min pin_v shunt_na ready_us

* curves for the datasheet, on the print step
linearize v(vhv) v(elec) i(vmeas)
wrdata pulse_curve.dat v(vhv) v(elec) i(vmeas)
.endc
