* ----------------------------------------------------------------------------
* reenable.sp   enable dropped for 20 us on a regulated rail
* ----------------------------------------------------------------------------
.include macro_bench.inc

* 330 us with tb_ctrl's kit cells at transistor level takes over an hour a
* run. The rail's rise after release depends on the logic's function, which
* the co-simulated gate netlist keeps, so this run simulates it as logic.
.include ../spice/tb_control_logic.spice
.include macro_preset.inc

.param iload   = 0
.param en_up   = 0.3u
.param en_down = 10u
.param en_back = 30u

* ============================================================================
* Supply and inputs
* ============================================================================
ven      en_src    0         pwl(0 0 {en_up} 0 {en_up+1n} {vdd} {en_down} {vdd} {en_down+1n} 0 {en_back} 0 {en_back+1n} {vdd})
vstim    stim_src  0         0
vtest    test_src  0         0

* ============================================================================
* Bench load
* ============================================================================
.include bench_load.inc
.include stress.inc

* The pump edges set the step, so a coarse print step is enough here.
.tran 10n 330u

.control
save v(vhv) v(en)
run

meas tran t_back      when v(en)=0.9 rise=2
meas tran rail_at_en  find v(vhv)    at=$&t_back
meas tran rail_peak_v max  v(vhv)    from=$&t_back to=330u
meas tran rail_low_v  min  v(vhv)    from=$&t_back to=330u
print rail_at_en rail_peak_v rail_low_v

let stress_from = 0
source $ROOT/benches/stress.ctl
.endc
.end
