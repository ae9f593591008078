* ----------------------------------------------------------------------------
* startup.sp   rail start-up from enable at 100 uA, test mode high
* ----------------------------------------------------------------------------
.include macro_bench.inc

.param iload   = 1e-4
.param en_at   = 0.3u

* ============================================================================
* Supply and inputs
* ============================================================================
ven      en_src    0         pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
vstim    stim_src  0         0
vtest    test_src  0         {vdd}

* ============================================================================
* Bench load
* ============================================================================
.include bench_load.inc

.tran 5n 30u

.control
save v(vhv) v(en) v(ready) v(pass) v(done) v(sout) i(vload)
save v(xdut.xcore.ph) v(xdut.xcore.phb) v(xdut.mid) v(xdut.fb) v(xdut.xdiv.tap1)
save v(xdut.xcore.fly1_a) v(xdut.xcore.fly1_b) v(xdut.xcore.fly2_a) v(xdut.xcore.fly2_b)
save v(xdut.xcore.fly3_a) v(xdut.xcore.fly3_b) v(xdut.xcore.fly4_a) v(xdut.xcore.fly4_b)
run

meas tran t_en    when v(en)=0.9    rise=1
meas tran t_5v7   when v(vhv)=5.7   rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran rest_v  find v(vhv) at=$&t_en
meas tran peak_v  max  v(vhv) from=$&t_ready to=30u
let t_5v7_us  = (t_5v7 - t_en) * 1e6
let ready_us  = (t_ready - t_en) * 1e6
let pass      = v(pass)[length(v(pass)) - 1] > 0.9
let done      = v(done)[length(v(done)) - 1] > 0.9
print t_5v7_us ready_us rest_v peak_v pass done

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
