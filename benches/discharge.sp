TherapyBoost discharge of a disabled macro
* ----------------------------------------------------------------------------
* discharge.sp   rail, pump and electrode emptied after en falls
* ----------------------------------------------------------------------------
.include macro_bench.inc

* The discharge depends on en and the analog blocks alone, so tb_ctrl runs
* as logic.
.include ../spice/tb_control_logic.spice

* ============================================================================
* Run parameters
* ============================================================================
* voc = 1 starts the rail at 5 x vdd, above the pump's open-circuit voltage
* at every corner. pulse = 1 drops en halfway through a full-scale pulse,
* pulse = 2 just after one, when the double layer holds its most charge.
.param voc       = 0
.param pulse     = 0
.param en_at     = 0.3u
.param stim_at   = 4u
.param width     = 20u
.param from_voc  = {voc}
.param case      = {pulse}
.param en_fall   = {case == 0 ? 3u : (case == 1 ? stim_at + width/2 : stim_at + width + 0.2u)}
.param stim_high = {case == 0 ? 0 : vdd}
.param vhv_start = {6.0 + from_voc * (5 * vdd - 6.0)}
.param vhv_step  = {(vhv_start - vdd) / 4}
.param charge_v  = 0

* With en low the logic is held in reset and the clock gate closed, so the
* clock reaches nothing that the discharge depends on. It stops 1 us after
* en falls, which spares the run the kit cells' edges from then on.
.csparam clk_pulses = {ceil((en_fall + 1u) / 100n)}
.csparam clk_high   = {vdd}

* ============================================================================
* Supply and inputs
* ============================================================================
ven      en_src    0         pwl(0 0 {en_at} 0 {en_at+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0)
vstim    stim_src  0         pwl(0 0 {stim_at} 0 {stim_at+1n} {stim_high} {stim_at+width} {stim_high} {stim_at+width+1n} 0)
vtest    test_src  0         0

* ============================================================================
* Electrode model
* ============================================================================
racc     vhv       e_access  30k
rdl      e_access  e_layer   50k
cdl      e_access  e_layer   1.14n
vmeas    e_layer   elec      0

.include discharge_watch.inc
.include stress.inc
.include discharge_preset.inc

.tran 10n {en_fall+110u} 0 100n

.control
alter @vclk[pulse] = [ 0 $&clk_high 0 1n 1n 49n 100n $&clk_pulses ]
save v(en) v(elec) v(stim) i(vwatch_vhv) i(vwatch_p1) i(vwatch_p2) i(vwatch_p3) i(vwatch_elec)
save i(vleak_vhv) i(vleak_p1) i(vleak_p2) i(vleak_p3) i(vleak_elec)
run
source $ROOT/benches/discharge.ctl
source $ROOT/benches/stress.ctl
.endc
.end
