pump_block
* ----------------------------------------------------------------------------
* pump_block.sp   current limit and start-up of tb_pump_core
* ----------------------------------------------------------------------------
.include ../spice/tb_pump_core.spice

* ============================================================================
* Run parameters
* ============================================================================
* The first run holds the rail at 3.0 V through rclamp. Below about 5 V
* the pump's switches saturate, and its current hardly depends on the rail.
* The second starts the pump from rest into the rail capacitor at 100 uA.
* At rest en is low.
.param rclamp = 1
.param iload  = 0

* ============================================================================
* Supply, clock and rail
* ============================================================================
vsupply vdd   0 {vdd}
vclock  clk   0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclock  clk   ckg 1k

xcore   vdd 0 ckg vhv pump1 pump2 pump3 tb_pump_core

* The discharge legs hold the stage outputs empty at rest, as in the macro,
* and let go as en rises before the first clock edge.
ven     en    0 pwl(0 0 10n 0 11n {vdd})
xdis    en vhv pump1 pump2 pump3 vhv vdd 0 tb_discharge

crail   vhv   0     500p
rclamp  vhv   clamp {rclamp}
vclamp  clamp 0     3.0
.include ../benches/bench_load.inc

* ============================================================================
* Runs and figures
* ============================================================================
* The start-up gives the capacitance that the pump charges, its own stages
* with the rail, as the net current over the slope from 1 V to 5 V. At rest
* the stages already hold some charge, so that line, taken back to the
* first clock edge, starts above zero. rest_v is the rail level that this
* charge stands for.
.control
save v(vdd) v(vhv) v(ckg) i(vclamp)

* rail held at 3.0 V
tran 1n 3.5u
meas tran i_limit avg i(vclamp) from=3u to=3.5u
meas tran i_early avg i(vclamp) from=2u to=2.5u
let limit_ma       = 1e3*i_limit
let limit_drift_ua = 1e6*(i_limit - i_early)
echo "limit_ma = $&limit_ma"
echo "limit_drift_ua = $&limit_drift_ua"
set limit_value = "$&i_limit"

* start-up from rest at 100 uA
alterparam rclamp = 1e12
alterparam iload  = 100u
reset
stop when v(vhv) > 5.2
tran 1n 20u
meas tran supply  find v(vdd) at=10n
let half = 0.5*supply
meas tran t_clock when v(ckg)=$&half rise=1
meas tran t_1v    when v(vhv)=1.0 rise=1
meas tran t_5v    when v(vhv)=5.0 rise=1
let i_limit       = $limit_value
let charge_cap_pf = 1e12*(i_limit - 100u)*(t_5v - t_1v)/4.0
let pump_cap_pf   = charge_cap_pf - 500
let start_5v_us   = 1e6*(t_5v - t_clock)
let line_start_v  = 1.0 - 4.0*(t_1v - t_clock)/(t_5v - t_1v)
echo "start_5v_us = $&start_5v_us"
echo "charge_cap_pf = $&charge_cap_pf"
echo "pump_cap_pf = $&pump_cap_pf"
echo "line_start_v = $&line_start_v"
if pump_cap_pf > 1
  let rest_v = line_start_v*charge_cap_pf/pump_cap_pf
  echo "rest_v = $&rest_v"
end
.endc
.end
