* ----------------------------------------------------------------------------
* stress.ctl   MIM voltages and junction forward bias of a macro run
* ----------------------------------------------------------------------------
* Sourced at the end of a whole-macro deck's .control block, after its run.
* The deck saves the core's flying nodes, wells and stage outputs, mid, fb
* and xdiv.tap1, and sets stress_from, the time from which bias is judged.
.control

* ============================================================================
* MIM voltages
* ============================================================================
let mim_pair = vector(2)
foreach stage 1 2 3 4
  let mim_pair[0] = vecmax(abs(v(xdut.xcore.fly{$stage}_a) - v(xdut.xcore.ph)))
  let mim_pair[1] = vecmax(abs(v(xdut.xcore.fly{$stage}_b) - v(xdut.xcore.phb)))
  let mim_stage = vecmax(mim_pair)
  echo "mim_stage{$stage}_v = $&mim_stage"
end
let mim_rail_top_v       = vecmax(abs(v(vhv) - v(xdut.mid)))
let mim_rail_bottom_v    = vecmax(abs(v(xdut.mid)))
let mim_divider_v        = vecmax(abs(v(vhv) - v(xdut.xdiv.tap1)))
let mim_divider_bottom_v = vecmax(abs(v(xdut.fb)))
print mim_rail_top_v mim_rail_bottom_v mim_divider_v mim_divider_bottom_v

* ============================================================================
* Junction forward bias
* ============================================================================
* The p-well to deep n-well diode is in neither the schematic nor the
* extraction, so it is judged here, with the source junctions of the deep
* n-well selector.
let skip = 100 * (time lt stress_from)
set inputs  = ( vdd xdut.pump1 xdut.pump2 xdut.pump3 )
set outputs = ( xdut.pump1 xdut.pump2 xdut.pump3 vhv )
let forward_dnw_max_v   = -100
let forward_drain_max_v = -100
foreach stage 1 2 3 4
  set in  = $inputs[$stage]
  set out = $outputs[$stage]
  let junction = vector(12)
  let junction[0] = vecmax(v(xdut.xcore.pwell{$stage}_a) - v($in) - skip)
  let junction[1] = vecmax(v(xdut.xcore.pwell{$stage}_a) - v(xdut.xcore.fly{$stage}_a) - skip)
  let junction[2] = vecmax(v(xdut.xcore.pwell{$stage}_b) - v($in) - skip)
  let junction[3] = vecmax(v(xdut.xcore.pwell{$stage}_b) - v(xdut.xcore.fly{$stage}_b) - skip)
  let junction[4] = vecmax(v(xdut.xcore.fly{$stage}_a) - v(xdut.xcore.nwell{$stage}_a) - skip)
  let junction[5] = vecmax(v($out) - v(xdut.xcore.nwell{$stage}_a) - skip)
  let junction[6] = vecmax(v(xdut.xcore.fly{$stage}_b) - v(xdut.xcore.nwell{$stage}_b) - skip)
  let junction[7] = vecmax(v($out) - v(xdut.xcore.nwell{$stage}_b) - skip)
  let junction[8] = vecmax(v(xdut.xcore.pwell{$stage}_a) - v(xdut.xcore.dnw{$stage}) - skip)
  let junction[9] = vecmax(v(xdut.xcore.pwell{$stage}_b) - v(xdut.xcore.dnw{$stage}) - skip)
  let junction[10] = vecmax(v(xdut.xcore.nwell{$stage}_a) - v(xdut.xcore.dnw{$stage}) - skip)
  let junction[11] = vecmax(v(xdut.xcore.nwell{$stage}_b) - v(xdut.xcore.dnw{$stage}) - skip)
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
.endc
