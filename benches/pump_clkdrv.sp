TherapyBoost pump clock driver into flying-capacitor loads
* ----------------------------------------------------------------------------
* pump_clkdrv.sp   phase edges and crossing of tb_clkdrv
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and clock
* ============================================================================
vsupply vdd 0 {vdd}
vclock  clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclock  clk ckg 1k

* ============================================================================
* Driver and loads
* ============================================================================
xdriver ckg ph phb vdd 0 tb_clkdrv

* Each phase carries four 40 pF flying capacitors, four 0.4 pF bottom-plate
* loads and an estimated 1 pF phase strap. The flying capacitors are grounded
* here, the worst case, because in the core part of their charge returns
* through the opposite phase.
cphase   ph  0 162.0p
cphaseb  phb 0 162.0p

* ============================================================================
* Run and figures
* ============================================================================
.control
tran 20p 320n

let vsup = v(vdd)[0]
let lo   = 0.1 * vsup
let hi   = 0.9 * vsup
let diff = v(ph) - v(phb)
let half = 0.5 * vsup

* third cycle: ckg rises near 220 ns and falls near 270 ns
let rise_ph  = -1
let fall_ph  = -1
let rise_phb = -1
let fall_phb = -1
let cross_up = -1
let cross_dn = -1
meas tran rise_ph  trig v(ph)  val=$&lo  rise=1 td=200n targ v(ph)  val=$&hi  rise=1 td=200n
meas tran fall_ph  trig v(ph)  val=$&hi  fall=1 td=200n targ v(ph)  val=$&lo  fall=1 td=200n
meas tran rise_phb trig v(phb) val=$&lo  rise=1 td=200n targ v(phb) val=$&hi  rise=1 td=200n
meas tran fall_phb trig v(phb) val=$&hi  fall=1 td=200n targ v(phb) val=$&lo  fall=1 td=200n
meas tran cross_up when diff=0 rise=1 td=200n
meas tran cross_dn when diff=0 fall=1 td=200n

* final-stage gates, positive when the inverted chain is early
let gate_up = -1
let gate_dn = -1
let gate_upb = -1
let gate_dnb = -1
meas tran gate_up  when v(xdriver.ph3)=$&half  fall=1 td=200n
meas tran gate_upb when v(xdriver.phb3)=$&half rise=1 td=200n
meas tran gate_dn  when v(xdriver.ph3)=$&half  rise=1 td=200n
meas tran gate_dnb when v(xdriver.phb3)=$&half fall=1 td=200n

let v_up = -1
let v_dn = -1
meas tran v_up find v(ph) at=$&cross_up
meas tran v_dn find v(ph) at=$&cross_dn

* supply current and ckg input charge over the third cycle
let isup  = -1
let qckg  = -1
meas tran isup avg i(vsupply) from=200n to=300n
meas tran qckg integ i(vclock) from=215n to=245n

if rise_ph > 0
  let figure = rise_ph * 1e9
  echo "rise_ph_ns = $&figure"
end
if fall_ph > 0
  let figure = fall_ph * 1e9
  echo "fall_ph_ns = $&figure"
end
if rise_phb > 0
  let figure = rise_phb * 1e9
  echo "rise_phb_ns = $&figure"
end
if fall_phb > 0
  let figure = fall_phb * 1e9
  echo "fall_phb_ns = $&figure"
end
if v_up > 0
  let figure = 100 * v_up / vsup
  echo "cross_rise_pct = $&figure"
end
if v_dn > 0
  let figure = 100 * v_dn / vsup
  echo "cross_fall_pct = $&figure"
end
if gate_up > 0
  let skew_rise_ps = 1e12 * (gate_up - gate_upb)
  let skew_fall_ps = 1e12 * (gate_dn - gate_dnb)
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
end
if isup < 0
  let figure = -1e3 * isup
  echo "supply_ma = $&figure"
end
if qckg < 0
  let figure = -1e15 * qckg / vsup
  echo "ckg_load_ff = $&figure"
end
rusage time
.endc
.end
