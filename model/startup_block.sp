startup_block
* ----------------------------------------------------------------------------
* startup_block.sp   macro start-up at 100 uA until its first trip
* ----------------------------------------------------------------------------
.include ../benches/macro_bench.inc
.include ../spice/tb_control_gates.spice

.param iload   = 1e-4
.param en_at   = 0.3u

* ============================================================================
* Supply and inputs
* ============================================================================
* test stays low: the sequencer's flops then stand still, and the first
* trip is the same.
ven      en_src    0         pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
vstim    stim_src  0         0
vtest    test_src  0         0

* ============================================================================
* Bench load
* ============================================================================
.include ../benches/bench_load.inc

* ============================================================================
* Run and figures
* ============================================================================
* cmp reads "stop" until the comparator is biased, so the run first stops
* once the rail is well on its way, and then at cmp's next rise.
.control
save v(vhv) v(en) v(xdut.cmp) v(xdut.bias_ok)
stop when v(vhv) > 3.0
tran 5n 25u
delete all
stop when v(xdut.cmp) > 0.9
resume

meas tran t_en        when v(en)=0.9           rise=1
meas tran t_ok        when v(xdut.bias_ok)=0.9 rise=1
meas tran t_wake      when v(xdut.cmp)=0.9     fall=1
meas tran t_trip      when v(xdut.cmp)=0.9     rise=1 td=$&t_wake
meas tran rest_v      find v(vhv) at=$&t_en
meas tran trip_rail_v find v(vhv) at=$&t_trip
let t_trip_us   = (t_trip - t_en)*1e6
let bias_ok_us  = (t_ok - t_en)*1e6
let cmp_wake_us = (t_wake - t_en)*1e6
echo "t_trip_us = $&t_trip_us"
echo "bias_ok_us = $&bias_ok_us"
echo "cmp_wake_us = $&cmp_wake_us"
echo "rest_v = $&rest_v"
echo "trip_rail_v = $&trip_rail_v"
wrdata startup_rail v(vhv)
.endc
.end
