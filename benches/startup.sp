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
.include stress.inc

.tran 5n 30u

.control
save v(vhv) v(en) v(ready) v(pass) v(done) v(sout) i(vload)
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

let stress_from = 0
source $ROOT/benches/stress.ctl
.endc
.end
