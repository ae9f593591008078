* ----------------------------------------------------------------------------
* discharge.ctl   discharge figures of a disabled macro
* ----------------------------------------------------------------------------
* Sourced after the run. The deck includes stress.inc and
* discharge_watch.inc and saves v(en) and v(elec).
.control

* ============================================================================
* Times to 0.5 V
* ============================================================================
* Each measure below must run, since a failed one would leave an old value.
let half    = v(vdd)[0] / 2
meas tran t_fall when v(en)=$&half fall=1
let stress_from = t_fall

* A node's time is its last sample more than 0.5 V from ground, so a node
* that never settles reads the whole run.
set nodes = ( xdut.pump1 xdut.pump2 xdut.pump3 vhv elec xdut.mid )
set names = ( pump1 pump2 pump3 vhv elec mid )
let discharge_us = 0
foreach index 1 2 3 4 5 6
  set node = $nodes[$index]
  set name = $names[$index]
  let late = vecmax(time * (abs(v($node)) gt 0.5))
  let settle_us = 1e6 * (late - t_fall)
  echo "discharge_{$name}_us = $&settle_us"
  if settle_us > discharge_us
    let discharge_us = settle_us
  end
end
print discharge_us

* ============================================================================
* Electrode
* ============================================================================
* elec at en's fall shows the pulse: near the rail with none, about 2 V in
* one, and the rail less the double layer just after one.
meas tran elec_fall_v find v(elec) at=$&t_fall
print elec_fall_v
let after   = time ge t_fall
let elec_min_v = vecmin(v(elec) * after + 100 * (1 - after))
print elec_min_v

* ============================================================================
* Leg currents
* ============================================================================
* The rail leg carries the vhv port's current less the electrode switch's,
* which leaves the replica at its elec port.
let leg_rail  = abs(i(vwatch_vhv) + i(vwatch_elec)) * after
let leg_pump1 = abs(i(vwatch_p1)) * after
let leg_pump2 = abs(i(vwatch_p2)) * after
let leg_pump3 = abs(i(vwatch_p3)) * after
let leg_elec  = abs(i(vwatch_elec)) * after
let leg_rail_ma  = 1e3 * vecmax(leg_rail)
let leg_pump1_ma = 1e3 * vecmax(leg_pump1)
let leg_pump2_ma = 1e3 * vecmax(leg_pump2)
let leg_pump3_ma = 1e3 * vecmax(leg_pump3)
let leg_elec_ma  = 1e3 * vecmax(leg_elec)
let leg_peak_ma  = max(max(leg_rail_ma, leg_pump1_ma), max(leg_pump2_ma, leg_pump3_ma))
print leg_rail_ma leg_pump1_ma leg_pump2_ma leg_pump3_ma leg_elec_ma leg_peak_ma

* ============================================================================
* Leakage while enabled
* ============================================================================
let last = length(time) - 1
let leak_rail_na  = 1e9 * abs(i(vleak_vhv)[last] + i(vleak_elec)[last])
let leak_pump1_na = 1e9 * abs(i(vleak_p1)[last])
let leak_pump2_na = 1e9 * abs(i(vleak_p2)[last])
let leak_pump3_na = 1e9 * abs(i(vleak_p3)[last])
let leak_elec_na  = 1e9 * abs(i(vleak_elec)[last])
let leak_max_na   = max(max(max(leak_rail_na, leak_elec_na), max(leak_pump1_na, leak_pump2_na)), leak_pump3_na)
print leak_rail_na leak_pump1_na leak_pump2_na leak_pump3_na leak_elec_na leak_max_na

* ============================================================================
* Gate stress of the pump stages
* ============================================================================
* Every stage device has its gate on a flying node, so each flying node is
* compared with every node that a device it drives can reach.
set core = xdut.xcore
set inputs  = ( vdd xdut.pump1 xdut.pump2 xdut.pump3 )
set outputs = ( xdut.pump1 xdut.pump2 xdut.pump3 vhv )
let gate_max_v = 0
foreach stage 1 2 3 4
  set in  = $inputs[$stage]
  set out = $outputs[$stage]
  let gate_v = 0
  foreach side a b
    let gate = v({$core}.fly{$stage}_{$side})
    let worst = vector(9)
    let worst[0] = vecmax(abs(gate - v($in)) * after)
    let worst[1] = vecmax(abs(gate - v($out)) * after)
    let worst[2] = vecmax(abs(gate - v({$core}.fly{$stage}_a)) * after)
    let worst[3] = vecmax(abs(gate - v({$core}.fly{$stage}_b)) * after)
    let worst[4] = vecmax(abs(gate - v({$core}.pwell{$stage}_a)) * after)
    let worst[5] = vecmax(abs(gate - v({$core}.pwell{$stage}_b)) * after)
    let worst[6] = vecmax(abs(gate - v({$core}.nwell{$stage}_a)) * after)
    let worst[7] = vecmax(abs(gate - v({$core}.nwell{$stage}_b)) * after)
    let worst[8] = vecmax(abs(gate - v({$core}.dnw{$stage})) * after)
    if vecmax(worst) > gate_v
      let gate_v = vecmax(worst)
    end
  end
  echo "gate_stage{$stage}_v = $&gate_v"
  if gate_v > gate_max_v
    let gate_max_v = gate_v
  end
end
print gate_max_v

* ============================================================================
* Flying nodes at the end
* ============================================================================
foreach stage 1 2 3 4
  foreach side a b
    let rest = v({$core}.fly{$stage}_{$side})[last]
    echo "fly{$stage}_{$side}_rest_v = $&rest"
  end
end
.endc
