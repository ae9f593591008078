TherapyBoost pump core open-circuit voltage, output resistance and efficiency
* ----------------------------------------------------------------------------
* pump_core.sp   Voc, Rout and efficiency of tb_pump_core
* ----------------------------------------------------------------------------
.include $ROOT/spice/tb_pump_core.spice

* ============================================================================
* Run parameters
* ============================================================================
* preset is the rail at t = 0, and every stage node starts on the straight
* line from vdd to it. The clamp is out of circuit until rclamp is lowered.
.param preset = {4.82*vdd}
.param iload  = 0
.param rclamp = 1e12
.param step   = {(preset-vdd)/4}

* ============================================================================
* Supply, clock and rail load
* ============================================================================
vsupply vdd   0 {vdd}
vclock  clk   0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclock  clk   ckg 1k

xcore   vdd 0 ckg vhv pump1 pump2 pump3 tb_pump_core

* 50 pF keeps the rail time constant near 0.25 us, so each run settles in 3 us.
crail   vhv   0 50p
iload   vhv   0 {iload}
rclamp  vhv   clamp {rclamp}
vclamp  clamp 0 6.0

* ============================================================================
* Preset near the settled state
* ============================================================================
* ckg is low at t = 0, so every fly_a is charging from its stage input and
* every fly_b is sitting at its stage output.
.ic v(vhv)={preset}
+ v(pump1)={vdd+1*step} v(pump2)={vdd+2*step} v(pump3)={vdd+3*step}
+ v(xcore.fly1_a)={vdd+0*step} v(xcore.fly1_b)={vdd+1*step}
+ v(xcore.fly2_a)={vdd+1*step} v(xcore.fly2_b)={vdd+2*step}
+ v(xcore.fly3_a)={vdd+2*step} v(xcore.fly3_b)={vdd+3*step}
+ v(xcore.fly4_a)={vdd+3*step} v(xcore.fly4_b)={vdd+4*step}

* ============================================================================
* Runs and figures
* ============================================================================
.control
save v(vhv) v(vdd) i(vsupply) i(vclamp)

* open circuit
tran 1n 3u
let vsup      = v(vdd)[0]
let voc       = -1
let voc_early = -1
meas tran voc       avg v(vhv) from=2.5u to=3u
meas tran voc_early avg v(vhv) from=2u   to=2.5u
if voc > 0
  let voc_per_vdd  = voc / vsup
  let voc_drift_mv = 1e3 * (voc - voc_early)
  echo "voc_v = $&voc"
  echo "voc_per_vdd = $&voc_per_vdd"
  echo "voc_drift_mv = $&voc_drift_mv"
end
set voc_value    = "$&voc"
set supply_value = "$&vsup"
let preset100 = voc - 0.5

* 100 uA load
alterparam iload  = 100u
alterparam preset = $&preset100
reset
tran 1n 3u
let voc        = $voc_value
let vsup       = $supply_value
let v100       = -1
let v100_early = -1
let isup100    = 1
meas tran v100       avg v(vhv)     from=2.5u to=3u
meas tran v100_early avg v(vhv)     from=2u   to=2.5u
meas tran isup100    avg i(vsupply) from=2.5u to=3u
if v100 > 0
  let v100_drift_mv = 1e3 * (v100 - v100_early)
  echo "v100_v = $&v100"
  echo "v100_drift_mv = $&v100_drift_mv"
  if voc > 0
    let rout_kohm = (voc - v100) / 100u / 1e3
    echo "rout_kohm = $&rout_kohm"
  end
end
if isup100 < 0
  let supply_100ua_ma = -1e3 * isup100
  echo "supply_100ua_ma = $&supply_100ua_ma"
end

* rail clamped at 6.0 V
alterparam iload  = 0
alterparam rclamp = 1
alterparam preset = 6.0
reset
tran 1n 3u
let vsup    = $supply_value
let iclamp  = -1
let isup6v0 = 1
meas tran iclamp  avg i(vclamp)  from=2u to=3u
meas tran isup6v0 avg i(vsupply) from=2u to=3u
if iclamp > 0
  let clamp_ma = 1e3 * iclamp
  echo "clamp_ma = $&clamp_ma"
end
if isup6v0 < 0
  let supply_6v0_ma = -1e3 * isup6v0
  echo "supply_6v0_ma = $&supply_6v0_ma"
  if iclamp > 0
    let efficiency_pct = 100 * 6.0 * iclamp / (-vsup * isup6v0)
    echo "efficiency_pct = $&efficiency_pct"
  end
end
rusage time
.endc
.end
