TherapyBoost pump core current into a rail clamp
* ----------------------------------------------------------------------------
* pump_clamp.sp   tb_pump_core current against the clamped rail voltage
* ----------------------------------------------------------------------------
.include $ROOT/spice/tb_pump_core.spice

* ============================================================================
* Run parameters
* ============================================================================
* vclamp is the rail, set with --at. Every stage node starts on the
* straight line from vdd to it.
.param vclamp = 6.0
.param step   = {(vclamp-vdd)/4}

* ============================================================================
* Supply, clock and clamp
* ============================================================================
vsupply vdd   0 {vdd}
vclock  clk   0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclock  clk   ckg 1k

xcore   vdd 0 ckg vhv tb_pump_core

crail   vhv   0 50p
rclamp  vhv   clamp 1
vclamp  clamp 0 {vclamp}

* ============================================================================
* Threshold devices
* ============================================================================
* One finger of each stage switch at |vds| = 0.1 V and vbs = 0, for the
* threshold that the flying-node separation is compared with.
vgate   gate  0 1.0
vdrain  drain 0 0.1
xvthn   drain  gate  0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
vgatep  gatep 0 -1.0
vdrainp drainp 0 -0.1
xvthp   drainp gatep 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10

* ============================================================================
* Preset near the settled state
* ============================================================================
.ic v(vhv)={vclamp}
+ v(xcore.pump1)={vdd+1*step} v(xcore.pump2)={vdd+2*step} v(xcore.pump3)={vdd+3*step}
+ v(xcore.fly1_a)={vdd+0*step} v(xcore.fly1_b)={vdd+1*step}
+ v(xcore.fly2_a)={vdd+1*step} v(xcore.fly2_b)={vdd+2*step}
+ v(xcore.fly3_a)={vdd+2*step} v(xcore.fly3_b)={vdd+3*step}
+ v(xcore.fly4_a)={vdd+3*step} v(xcore.fly4_b)={vdd+4*step}

* ============================================================================
* Run and figures
* ============================================================================
.control
save v(vdd) v(vhv) v(ckg) i(vsupply) i(vclamp)
+ v(xcore.fly1_a) v(xcore.fly1_b) v(xcore.fly2_a) v(xcore.fly2_b)
+ v(xcore.fly3_a) v(xcore.fly3_b) v(xcore.fly4_a) v(xcore.fly4_b)
+ @m.xvthn.msky130_fd_pr__nfet_g5v0d10v5[vth]
+ @m.xvthp.msky130_fd_pr__pfet_g5v0d10v5[vth]
tran 1n 3u

let vsup   = v(vdd)[0]
let rail   = -1
let iclamp = -1
let iearly = -1
let isup   = 1
meas tran rail   avg v(vhv)      from=2u   to=3u
meas tran iclamp avg i(vclamp)  from=2u   to=3u
meas tran iearly avg i(vclamp)  from=1.5u to=2u
meas tran isup   avg i(vsupply) from=2u   to=3u
echo "rail_v = $&rail"
if iclamp > 0
  let clamp_ma       = 1e3 * iclamp
  let clamp_drift_ua = 1e6 * (iclamp - iearly)
  echo "clamp_ma = $&clamp_ma"
  echo "clamp_drift_ua = $&clamp_drift_ua"
end
if isup < 0
  let supply_ma = -1e3 * isup
  echo "supply_ma = $&supply_ma"
  if iclamp > 0
    let efficiency_pct = 100 * rail * iclamp / (-vsup * isup)
    echo "efficiency_pct = $&efficiency_pct"
  end
end

* flying-node separation at the end of each half cycle
* Taken 2 ns before the clock's falling and rising edges of the last cycle,
* so each branch is at the end of its transfer.
let separation_min_v = 100
foreach stage 1 2 3 4
  let apart = v(xcore.fly{$stage}_a) - v(xcore.fly{$stage}_b)
  meas tran end_high find apart at=2.968u
  meas tran end_low  find apart at=2.918u
  let separation = 0.5 * (abs(end_high) + abs(end_low))
  echo "separation{$stage}_v = $&separation"
  if separation < separation_min_v
    let separation_min_v = separation
  end
end
let step_dv_v = vsup - separation_min_v
print separation_min_v step_dv_v

let vth_n = @m.xvthn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vth_p = @m.xvthp.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_nfet_v = vth_n[length(vth_n) - 1]
let vth_pfet_v = abs(vth_p[length(vth_p) - 1])
print vth_nfet_v vth_pfet_v
rusage time
.endc
.end
