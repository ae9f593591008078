* ----------------------------------------------------------------------------
* startup_junctions.sp   start-up with every junction's current and charge
* ----------------------------------------------------------------------------
.include macro_bench.inc
.include ../spice/tb_control_gates.spice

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
.include junctions.inc

* At a 5 ns step limit the sequencer's flops took a neighbour's new value
* during the shift-out, so this bench steps at 1 ns at most.
.tran 1n 18u

.control
set core = xdut.xcore
shell tclsh $ROOT/scripts/junction_probes.tcl xdut.xcore cells.spice run.sp junction_run.sp junction_sum.ctl
source junction_run.sp
save v(vhv) v(en) v(ready) v(pass) v(done) v(sout) i(vload)
run

meas tran t_en    when v(en)=0.9    rise=1
meas tran t_5v7   when v(vhv)=5.7   rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_done  when v(done)=0.9  rise=1
meas tran rest_v  find v(vhv) at=$&t_en
meas tran peak_v  max  v(vhv) from=$&t_ready to=18u
let t_5v7_us  = (t_5v7 - t_en) * 1e6
let ready_us  = (t_ready - t_en) * 1e6
let pass_high = v(pass)[length(v(pass)) - 1] gt 0.9
let done_high = v(done)[length(v(done)) - 1] gt 0.9
print t_5v7_us ready_us rest_v peak_v
echo "pass = $&pass_high"
echo "done = $&done_high"

* count as a tester reads it, on the falling clock edges after done
let count = 0
let bit = 0
while bit < 8
  let t_bit = t_done + 150e-9 + bit * 100e-9
  meas tran sout_bit find v(sout) at=$&t_bit
  let count = 2 * count + (sout_bit gt 0.9)
  let bit = bit + 1
end
let done_us     = (t_done - t_en) * 1e6
let done_cycles = floor((t_done - t_en) / 100e-9 + 0.5)
print done_us done_cycles count

* Sourcing a file leaves the circuit, so the temperature is read first.
let junction_temp = @rclk[temp]
let stress_from  = 0
let stress_until = t_ready
source $ROOT/benches/stress.ctl
source $ROOT/benches/junctions.ctl

* curves for the datasheet, on the print step
linearize v(vhv) v(ready) v(done)
wrdata startup_curve.dat v(vhv) v(ready) v(done)
.endc
.end
