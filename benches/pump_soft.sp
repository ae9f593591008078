TherapyBoost pump stages from a shaped phase pair
* ----------------------------------------------------------------------------
* pump_soft.sp   start-up junction bias under a soft-started phase pair
* ----------------------------------------------------------------------------
* The four schematic stages are driven by bench phases whose swing grows
* from zero over ramp and whose edges take edge, in place of tb_clkdrv. At
* rest ph is low and phb high, as with en low in the macro.

* ============================================================================
* Run parameters
* ============================================================================
.param clock_at = 0.3u
.param ramp     = 0
.param edge     = 1n
.param rdrive   = 3
.param iload    = 1e-4

* ============================================================================
* Stages
* ============================================================================
.subckt tb_pump_soft vdd vss ph phb vhv
xstage1 vdd   pump1 ph phb dnw1 vss fly1_a fly1_b pwell1_a pwell1_b nwell1_a nwell1_b tb_pump_stage
xstage2 pump1 pump2 ph phb dnw2 vss fly2_a fly2_b pwell2_a pwell2_b nwell2_a nwell2_b tb_pump_stage
xstage3 pump2 pump3 ph phb dnw3 vss fly3_a fly3_b pwell3_a pwell3_b nwell3_a nwell3_b tb_pump_stage
xstage4 pump3 vhv   ph phb dnw4 vss fly4_a fly4_b pwell4_a pwell4_b nwell4_a nwell4_b tb_pump_stage
.ends tb_pump_soft

* ============================================================================
* Supply, phases and rail
* ============================================================================
vsupply vdd   0 {vdd}
vclock  clk   0 pulse(0 1 {clock_at} {edge} {edge} {50n-edge} 100n)
bswing  swing 0 v = {vdd} * ({ramp} > 0 ? min(1, max(0, (time - {clock_at}) / {max(ramp, 1n)})) : 1)
bph     ph_drive  0 v = v(swing) * v(clk)
bphb    phb_drive 0 v = {vdd} - v(swing) * v(clk)
rph     ph_drive  ph  {rdrive}
rphb    phb_drive phb {rdrive}

xcore   vdd 0 ph phb vhv tb_pump_soft

crail   vhv   0 500p
.include $ROOT/benches/bench_load.inc

* ============================================================================
* Run and figures
* ============================================================================
.control
save v(vhv) v(vdd) v(ph) v(phb)
+ v(xcore.pump1) v(xcore.pump2) v(xcore.pump3)
+ v(xcore.dnw1) v(xcore.dnw2) v(xcore.dnw3) v(xcore.dnw4)
foreach stage 1 2 3 4
  foreach net fly pwell nwell
    save v(xcore.{$net}{$stage}_a) v(xcore.{$net}{$stage}_b)
  end
end
tran 0.5n 10.3u

let t_5v0 = 0
meas tran t_5v0 when v(vhv)=5.0 rise=1
let rail_5v0_us = (t_5v0 - 0.3u) * 1e6
print rail_5v0_us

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
rusage time
.endc
.end
