* ----------------------------------------------------------------------------
* reg.sp   rail regulation, ripple and efficiency under a bench load
* ----------------------------------------------------------------------------
.include macro_bench.inc
.include ../spice/tb_control_gates.spice
.include macro_preset.inc

.param iload   = 1e-4
.param en_at   = 0.3u
.param t_stop  = {iload > 5e-5 ? 16u : 80u}

* ============================================================================
* Supply and inputs
* ============================================================================
ven      en_src    0         pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
vstim    stim_src  0         0
vtest    test_src  0         0

* ============================================================================
* Bench load
* ============================================================================
.include bench_load.inc
.include stress.inc

.tran 5n {t_stop}

.control
save v(vdd) v(vhv) v(ready) v(xdut.cmp) i(vvdd) i(vload)
run

* The rail is judged from ready to the end of the run, so a sag after the
* last trip counts. Power is taken over whole trip cycles.
meas tran t_ready  when v(ready)=0.9     rise=1
meas tran t_first  when v(xdut.cmp)=0.9  rise=2
meas tran t_last   when v(xdut.cmp)=0.9  rise=last
let t_end = time[length(time) - 1]
meas tran rail_min_v  min  v(vhv)     from=$&t_ready to=$&t_end
meas tran rail_max_v  max  v(vhv)     from=$&t_ready to=$&t_end
meas tran supply_a    avg  i(vvdd)    from=$&t_first to=$&t_last
meas tran load_a      avg  i(vload)   from=$&t_first to=$&t_last
let power_out = v(vhv) * i(vload)
meas tran power_w     avg  power_out  from=$&t_first to=$&t_last

let ripple_mv = (rail_max_v - rail_min_v) * 1e3
print rail_min_v rail_max_v ripple_mv

* Supply and efficiency need whole trip cycles. At 0 uA and ff the rail can
* take most of the run to sag from its first overshoot to the falling trip,
* so a window with fewer than two trips prints no cycle figures, and the
* rows that read them fail.
if t_last > t_first
  let supply_ma      = -supply_a * 1e3
  let load_ua        = load_a * 1e6
  let efficiency_pct = 100 * power_w / (-supply_a * v(vdd)[0])
  let window_us      = (t_last - t_first) * 1e6
  print supply_ma efficiency_pct load_ua window_us
end

let stress_from = t_ready
source $ROOT/benches/stress.ctl

* curves for the datasheet, on the print step
linearize v(vhv) v(xdut.cmp)
wrdata reg_curve.dat v(vhv) v(xdut.cmp)
.endc
.end
