TherapyBoost pump core in regulated bursts
* ----------------------------------------------------------------------------
* pump_burst.sp   junction forward bias and transfer settling in bursts
* ----------------------------------------------------------------------------
.include $ROOT/spice/tb_pump_core.spice

* ============================================================================
* Parameters
* ============================================================================
.param preset = 6.0
.param step   = {(preset-vdd)/4}

* ============================================================================
* Supply, clock and rail load
* ============================================================================
vsupply   vdd       0 {vdd}
vclock    clk       0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vlogic    logic     0 {vdd}

xcore     vdd 0 ckg vhv pump1 pump2 pump3 tb_pump_core

crail     vhv       0 500p
iload     vhv       0 100u

* ============================================================================
* Bench regulator
* ============================================================================
* An ideal comparator with 60 mV of hysteresis and a clock gate that is
* transparent only while clk is low. This stands in for the divider,
* comparator and latch gate, so every burst is whole clock pulses as in the
* macro, but with no loop latency beyond the half cycle of the gate.
scompare  stop      logic vhv 0 comparator
rstop     stop      0 1meg
sgate     held      stop  0   clk transparent
chold     held      0 10f
bgate     gated     0 v = v(clk) * (v(held) < {vdd/2} ? 1 : 0)
rgate     gated     ckg 1k

.model comparator  sw(vt=6.03      vh=0.03 ron=1k roff=1e12)
.model transparent sw(vt={-vdd/2}  vh=0.01 ron=1k roff=1e12)

* ============================================================================
* Preset near the settled state
* ============================================================================
.ic v(vhv)={preset}
+ v(pump1)={vdd+1*step} v(pump2)={vdd+2*step} v(pump3)={vdd+3*step}
+ v(xcore.fly1_a)={vdd+0*step} v(xcore.fly1_b)={vdd+1*step}
+ v(xcore.fly2_a)={vdd+1*step} v(xcore.fly2_b)={vdd+2*step}
+ v(xcore.fly3_a)={vdd+2*step} v(xcore.fly3_b)={vdd+3*step}
+ v(xcore.fly4_a)={vdd+3*step} v(xcore.fly4_b)={vdd+4*step}

* ============================================================================
* Run and figures
* ============================================================================
.control
save v(vdd) v(vhv) v(ckg) v(xcore.ph) v(xcore.phb) i(vsupply)
+ v(pump1) v(pump2) v(pump3)
+ v(xcore.fly1_a) v(xcore.fly1_b) v(xcore.pwell1_a)
+ v(xcore.pwell1_b) v(xcore.nwell1_a) v(xcore.nwell1_b)
+ v(xcore.fly2_a) v(xcore.fly2_b) v(xcore.pwell2_a)
+ v(xcore.pwell2_b) v(xcore.nwell2_a) v(xcore.nwell2_b)
+ v(xcore.fly3_a) v(xcore.fly3_b) v(xcore.pwell3_a)
+ v(xcore.pwell3_b) v(xcore.nwell3_a) v(xcore.nwell3_b)
+ v(xcore.fly4_a) v(xcore.fly4_b) v(xcore.pwell4_a)
+ v(xcore.pwell4_b) v(xcore.nwell4_a) v(xcore.nwell4_b)
tran 0.25n 6u

let vsup = v(vdd)[0]
let skip = 100 * (time lt 0.3u)
set inputs  = ( vdd pump1 pump2 pump3 )
set outputs = ( pump1 pump2 pump3 vhv )

* rail window
let rail_min_v = vecmin(v(vhv) + skip)
let rail_max_v = vecmax(v(vhv) - skip)
echo "rail_min_v = $&rail_min_v"
echo "rail_max_v = $&rail_max_v"

* junction forward bias, from 0.3 us on
let forward_max_v = -100
let mim_max_v     = 0
foreach stage 1 2 3 4
  set in    = $inputs[$stage]
  set out   = $outputs[$stage]
  let forward_pwell_a_in  = vecmax(v(xcore.pwell{$stage}_a) - v($in)         - skip)
  let forward_pwell_a_fly = vecmax(v(xcore.pwell{$stage}_a) - v(xcore.fly{$stage}_a) - skip)
  let forward_pwell_b_in  = vecmax(v(xcore.pwell{$stage}_b) - v($in)         - skip)
  let forward_pwell_b_fly = vecmax(v(xcore.pwell{$stage}_b) - v(xcore.fly{$stage}_b) - skip)
  let forward_nwell_a_fly = vecmax(v(xcore.fly{$stage}_a) - v(xcore.nwell{$stage}_a) - skip)
  let forward_nwell_a_out = vecmax(v($out)        - v(xcore.nwell{$stage}_a) - skip)
  let forward_nwell_b_fly = vecmax(v(xcore.fly{$stage}_b) - v(xcore.nwell{$stage}_b) - skip)
  let forward_nwell_b_out = vecmax(v($out)        - v(xcore.nwell{$stage}_b) - skip)
  foreach junction pwell_a_in pwell_a_fly pwell_b_in pwell_b_fly nwell_a_fly nwell_a_out nwell_b_fly nwell_b_out
    let value = forward_$junction
    echo "forward_{$junction}_$stage = $&value"
    if value > forward_max_v
      let forward_max_v = value
    end
  end
  let mim_a = vecmax(v(xcore.fly{$stage}_a) - v(xcore.ph))
  let mim_b = vecmax(v(xcore.fly{$stage}_b) - v(xcore.phb))
  if mim_a > mim_max_v
    let mim_max_v = mim_a
  end
  if mim_b > mim_max_v
    let mim_max_v = mim_b
  end
end
echo "forward_max_v = $&forward_max_v"
echo "mim_max_v = $&mim_max_v"

* transfer settling after the first ph edges past 3 us
let half     = vsup / 2
let tol      = 0.01 * vsup
let edge_up  = -1
let edge_dn  = -1
meas tran edge_up when v(xcore.ph)=$&half rise=1 td=3u
meas tran edge_dn when v(xcore.ph)=$&half fall=1 td=3u
let diff     = v(xcore.ph) - v(xcore.phb)
let cross_up = -1
let cross_dn = -1
meas tran cross_up when diff=0 rise=1 td=3u
meas tran cross_dn when diff=0 fall=1 td=3u
let level_up = -1
let level_dn = -1
meas tran level_up find v(xcore.ph) at=$&cross_up
meas tran level_dn find v(xcore.ph) at=$&cross_dn
let cross_rise_pct = 100 * level_up / vsup
let cross_fall_pct = 100 * level_dn / vsup
echo "cross_rise_pct = $&cross_rise_pct"
echo "cross_fall_pct = $&cross_fall_pct"

let settle_max_ns = -1
foreach stage 1 2 3 4
  let settle_stage = 0
  foreach edge up dn
    let start = edge_$edge
    let stop  = start + 45n
    foreach side a b
      let final   = -1
      meas tran final find v(xcore.fly{$stage}_{$side}) at=$&stop
      let outside = abs(v(xcore.fly{$stage}_{$side}) - final) gt tol
      let inside  = (time ge start) * (time le stop)
      let last    = vecmax(outside * inside * time) - start
      if last > settle_stage
        let settle_stage = last
      end
    end
  end
  let settle_ns = 1e9 * settle_stage
  echo "settle_stage{$stage}_ns = $&settle_ns"
  if settle_ns > settle_max_ns
    let settle_max_ns = settle_ns
  end
end
if edge_up > 0
  if edge_dn > 0
    echo "settle_max_ns = $&settle_max_ns"
  end
end

* supply current and efficiency between two rising passes of 6.03 V
let pass_first = -1
let pass_last  = -1
meas tran pass_first when v(vhv)=6.03 rise=1 td=0.3u
meas tran pass_last  when v(vhv)=6.03 rise=last
let isup = 1
let rail = -1
meas tran isup avg i(vsupply) from=$&pass_first to=$&pass_last
meas tran rail avg v(vhv)     from=$&pass_first to=$&pass_last
if isup < 0
  let supply_ma      = -1e3 * isup
  let efficiency_pct = 100 * rail * 100u / (-vsup * isup)
  echo "supply_ma = $&supply_ma"
  echo "efficiency_pct = $&efficiency_pct"
end
rusage time
.endc
.end
