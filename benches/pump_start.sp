TherapyBoost pump core start-up junctions
* ----------------------------------------------------------------------------
* pump_start.sp   start-up of tb_pump_core alone, junction bias and current
* ----------------------------------------------------------------------------
.include $ROOT/spice/tb_pump_core.spice
.include $ROOT/benches/junctions.inc

* ============================================================================
* Run parameters
* ============================================================================
* The clock is held low until clock_at, as with en low in the macro, and
* the core starts from its operating point.
.param clock_at = 0.3u
.param iload    = 1e-4

* ============================================================================
* Supply, clock and rail
* ============================================================================
vsupply vdd   0 {vdd}
vclock  clk   0 pulse(0 {vdd} {clock_at} 1n 1n 49n 100n)
rclk    clk   ckg 1k

xcore   vdd 0 ckg vhv tb_pump_core

crail   vhv   0 500p
.include $ROOT/benches/bench_load.inc

* ============================================================================
* Run and figures
* ============================================================================
.control
set core = xcore
shell tclsh $ROOT/scripts/junction_probes.tcl xcore cells.spice run.sp junction_run.sp junction_sum.ctl
source junction_run.sp
save v(vhv) v(vdd) v(ckg) v(xcore.ph) v(xcore.phb)
+ v(xcore.pump1) v(xcore.pump2) v(xcore.pump3)
+ v(xcore.dnw1) v(xcore.dnw2) v(xcore.dnw3) v(xcore.dnw4)
foreach stage 1 2 3 4
  foreach net fly pwell nwell
    save v(xcore.{$net}{$stage}_a) v(xcore.{$net}{$stage}_b)
  end
end
tran 0.5n 2.3u

let stress_from  = 0
let stress_until = 2.3u
meas tran rail_end_v find v(vhv) at=2.3u

* forward bias, as in stress.ctl
set inputs  = ( vdd xcore.pump1 xcore.pump2 xcore.pump3 )
set outputs = ( xcore.pump1 xcore.pump2 xcore.pump3 vhv )
let forward_drain_max_v = -100
let forward_dnw_max_v   = -100
foreach stage 1 2 3 4
  set in  = $inputs[$stage]
  set out = $outputs[$stage]
  let junction = vector(12)
  let junction[0] = vecmax(v(xcore.pwell{$stage}_a) - v($in))
  let junction[1] = vecmax(v(xcore.pwell{$stage}_a) - v(xcore.fly{$stage}_a))
  let junction[2] = vecmax(v(xcore.pwell{$stage}_b) - v($in))
  let junction[3] = vecmax(v(xcore.pwell{$stage}_b) - v(xcore.fly{$stage}_b))
  let junction[4] = vecmax(v(xcore.fly{$stage}_a) - v(xcore.nwell{$stage}_a))
  let junction[5] = vecmax(v($out) - v(xcore.nwell{$stage}_a))
  let junction[6] = vecmax(v(xcore.fly{$stage}_b) - v(xcore.nwell{$stage}_b))
  let junction[7] = vecmax(v($out) - v(xcore.nwell{$stage}_b))
  let junction[8] = vecmax(v(xcore.pwell{$stage}_a) - v(xcore.dnw{$stage}))
  let junction[9] = vecmax(v(xcore.pwell{$stage}_b) - v(xcore.dnw{$stage}))
  let junction[10] = vecmax(v(xcore.nwell{$stage}_a) - v(xcore.dnw{$stage}))
  let junction[11] = vecmax(v(xcore.nwell{$stage}_b) - v(xcore.dnw{$stage}))
  let drain_v = vecmax(junction[0,7])
  let dnw_v   = vecmax(junction[8,11])
  echo "forward_drain{$stage}_v = $&drain_v"
  echo "forward_dnw{$stage}_v = $&dnw_v"
  if drain_v > forward_drain_max_v
    let forward_drain_max_v = drain_v
  end
  if dnw_v > forward_dnw_max_v
    let forward_dnw_max_v = dnw_v
  end
end
print forward_drain_max_v forward_dnw_max_v

let junction_temp = @rclk[temp]
source $ROOT/benches/junctions.ctl
rusage time
.endc
.end
