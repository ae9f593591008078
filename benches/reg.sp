* ----------------------------------------------------------------------------
* reg.sp   rail regulation, ripple and efficiency under a bench load
* ----------------------------------------------------------------------------
.include macro_bench.inc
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

.tran 5n {t_stop}

.control
save v(vdd) v(vhv) v(ready) v(xdut.cmp) i(vvdd) i(vload)
save v(xdut.xcore.ph) v(xdut.xcore.phb) v(xdut.mid) v(xdut.fb) v(xdut.xdiv.tap1)
save v(xdut.xcore.fly1_a) v(xdut.xcore.fly1_b) v(xdut.xcore.fly2_a) v(xdut.xcore.fly2_b)
save v(xdut.xcore.fly3_a) v(xdut.xcore.fly3_b) v(xdut.xcore.fly4_a) v(xdut.xcore.fly4_b)
run

* Regulation window: from the first trip after ready to the last trip
meas tran t_ready  when v(ready)=0.9     rise=1
meas tran t_first  when v(xdut.cmp)=0.9  rise=2
meas tran t_last   when v(xdut.cmp)=0.9  rise=last
meas tran rail_min_v  min  v(vhv)     from=$&t_ready to=$&t_last
meas tran rail_max_v  max  v(vhv)     from=$&t_ready to=$&t_last
meas tran supply_a    avg  i(vvdd)    from=$&t_first to=$&t_last
meas tran load_a      avg  i(vload)   from=$&t_first to=$&t_last
let power_out = v(vhv) * i(vload)
meas tran power_w     avg  power_out  from=$&t_first to=$&t_last

let ripple_mv      = (rail_max_v - rail_min_v) * 1e3
let supply_ma      = -supply_a * 1e3
let load_ua        = load_a * 1e6
let efficiency_pct = 100 * power_w / (-supply_a * v(vdd)[0])
let window_us      = (t_last - t_first) * 1e6
* A window with fewer than two trips prints nothing, so the rows fail
if t_last > t_first
  print rail_min_v rail_max_v ripple_mv supply_ma efficiency_pct load_ua window_us
end

* Largest voltage across every MIM group
let mim_pair = vector(2)
let mim_pair[0] = vecmax(abs(v(xdut.xcore.fly1_a) - v(xdut.xcore.ph)))
let mim_pair[1] = vecmax(abs(v(xdut.xcore.fly1_b) - v(xdut.xcore.phb)))
let mim_stage1_v = vecmax(mim_pair)
let mim_pair[0] = vecmax(abs(v(xdut.xcore.fly2_a) - v(xdut.xcore.ph)))
let mim_pair[1] = vecmax(abs(v(xdut.xcore.fly2_b) - v(xdut.xcore.phb)))
let mim_stage2_v = vecmax(mim_pair)
let mim_pair[0] = vecmax(abs(v(xdut.xcore.fly3_a) - v(xdut.xcore.ph)))
let mim_pair[1] = vecmax(abs(v(xdut.xcore.fly3_b) - v(xdut.xcore.phb)))
let mim_stage3_v = vecmax(mim_pair)
let mim_pair[0] = vecmax(abs(v(xdut.xcore.fly4_a) - v(xdut.xcore.ph)))
let mim_pair[1] = vecmax(abs(v(xdut.xcore.fly4_b) - v(xdut.xcore.phb)))
let mim_stage4_v = vecmax(mim_pair)
let mim_rail_top_v = vecmax(abs(v(vhv) - v(xdut.mid)))
let mim_rail_bottom_v = vecmax(abs(v(xdut.mid)))
let mim_divider_v = vecmax(abs(v(vhv) - v(xdut.xdiv.tap1)))
let mim_divider_bottom_v = vecmax(abs(v(xdut.fb)))
print mim_stage1_v mim_stage2_v mim_stage3_v mim_stage4_v mim_rail_top_v mim_rail_bottom_v mim_divider_v mim_divider_bottom_v
.endc
.end
