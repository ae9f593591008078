TherapyBoost discharge of the pump, rail and electrode, block level
* ----------------------------------------------------------------------------
* discharge_block.sp   pump core, rail and electrode emptied by tb_discharge
* ----------------------------------------------------------------------------
* The clock is stopped, so the run is fast enough to size the legs. The
* whole-macro figures come from discharge.sp.
.include $ROOT/spice/tb_pump_core.spice

* ============================================================================
* Run parameters
* ============================================================================
* voc = 1 starts the rail at 5 x vdd, above the pump's open-circuit voltage
* at every corner. layer is the double layer's charge at en's fall.
.param voc       = 0
.param layer     = 0
.param en_fall   = 1u
.param from_voc  = {voc}
.param vhv_start = {6.0 + from_voc * (5 * vdd - 6.0)}
.param charge_v  = {layer}
.param vhv_step  = {(vhv_start - vdd) / 4}

* ============================================================================
* Blocks of the macro that hold charge
* ============================================================================
.subckt discharge_block vdd vss en ckg vhv elec sink_on istim
xcore   vdd vss ckg vhv pump1 pump2 pump3 tb_pump_core
xdiv    vhv fb vss tb_divider
xsink   istim elec sink_on vdd vss tb_sink
xdis    en vhv pump1 pump2 pump3 elec vdd vss tb_discharge
xrail   vhv  mid  vss  tb_railcap
.ends discharge_block

* ============================================================================
* Supply, inputs and electrode
* ============================================================================
vvdd     vdd       0         {vdd}
ven      en_src    0         pwl(0 {vdd} {en_fall} {vdd} {en_fall+1n} 0)
ren      en_src    en        1k
vckg     ckg       0         0
vsink    sink_on   0         0
iistim   0         istim     10u
rshunt   istim     0         100meg

xdut     vdd 0 en ckg vhv elec sink_on istim discharge_block

racc     vhv       e_access  30k
rdl      e_access  e_layer   50k
cdl      e_access  e_layer   1.14n
vmeas    e_layer   elec      0

.include $ROOT/benches/discharge_watch.inc
.include $ROOT/benches/stress.inc

.include $ROOT/benches/discharge_preset.inc

.tran 20n {en_fall+110u} 0 100n

.control
save v(en) v(elec) i(vwatch_vhv) i(vwatch_p1) i(vwatch_p2) i(vwatch_p3) i(vwatch_elec)
save i(vleak_vhv) i(vleak_p1) i(vleak_p2) i(vleak_p3) i(vleak_elec)
run
source $ROOT/benches/discharge.ctl
source $ROOT/benches/stress.ctl
.endc
.end
