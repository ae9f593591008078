* ----------------------------------------------------------------------------
* junctions.ctl   forward junction currents and charge of the pump
* ----------------------------------------------------------------------------
* Sourced after the run of a deck that ran scripts/junction_probes.tcl and
* sourced its save file before the run, and that includes junctions.inc.
* It reads junction_sum.ctl, stress_from, stress_until (the end of the
* start-up, for the _start charges), junction_temp (the run's
* temperature in C, taken by the deck from one of its resistors) and the
* core prefix in core. Figures are printed with print, which writes a
* lower-case exponent.
.control
source junction_sum.ctl
print junction_devices
let from  = time ge stress_from
let early = from * (time le stress_until)

* ============================================================================
* Switch junctions, from the BSIM model
* ============================================================================
let drain_peak_max_ma = 0
let drain_charge_total_pc = 0
let drain_all = 0 * time
foreach name $junctions
  let forward   = i_{$name} * (i_{$name} gt 0) * from
  let peak_ma   = 1e3 * vecmax(forward)
  let charge    = integ(forward)
  let charge_pc = 1e12 * charge[length(charge) - 1]
  let drain_all = drain_all + forward
  let junction_{$name}_peak_ma   = peak_ma
  let junction_{$name}_charge_pc = charge_pc
  print junction_{$name}_peak_ma junction_{$name}_charge_pc
  if peak_ma > drain_peak_max_ma
    let drain_peak_max_ma = peak_ma
  end
  let drain_charge_total_pc = drain_charge_total_pc + charge_pc
end
let charge = integ(drain_all * early)
let junction_switch_peak_max_ma     = drain_peak_max_ma
let junction_switch_charge_total_pc = drain_charge_total_pc
let junction_switch_charge_start_pc = 1e12 * charge[length(charge) - 1]
print junction_switch_peak_max_ma junction_switch_charge_total_pc junction_switch_charge_start_pc

* ============================================================================
* p-well to deep n-well, estimated
* ============================================================================
* This diode is in neither netlist, so its current is the kit's
* sky130_fd_pr__model__parasitic__diode_pw2dn (js, jsw, n, xti, eg, tref)
* applied to the simulated well voltages, ideal exponential, with each
* branch's p-well as drawn (238.96 um2, 62.53 um). A DC sweep of the kit's
* diode from 0.4 to 0.9 V gives 0.92 to 1.04 times this at 0 to 85 C. The
* current is not fed back into the run, so a well that would be clamped is
* taken at its simulated voltage and the figure is an upper estimate.
echo "pwell_dnw_estimate = 1"
let tk     = junction_temp + 273.15
let tnom   = 303.15
let vt     = 8.617333e-5 * tk
let pw_n   = 1.0791
let pw_is  = (1.4693e-17 * 238.96 + 7.41e-18 * 62.53) * exp(3 / pw_n * ln(tk / tnom)) * exp((tk / tnom - 1) * 1.17 / (pw_n * vt))
let pwell_peak_max_ma = 0
let pwell_charge_total_pc = 0
let pwell_all = 0 * time
foreach stage 1 2 3 4
  foreach side a b
    let bias      = v({$core}.pwell{$stage}_{$side}) - v({$core}.dnw{$stage})
    let forward   = pw_is * (exp(bias / (pw_n * vt)) - 1) * (bias gt 0) * from
    let pwell_all = pwell_all + forward
    let peak_ma   = 1e3 * vecmax(forward)
    let charge    = integ(forward)
    let charge_pc = 1e12 * charge[length(charge) - 1]
    let junction_pwell{$stage}_{$side}_dnw{$stage}_est_peak_ma   = peak_ma
    let junction_pwell{$stage}_{$side}_dnw{$stage}_est_charge_pc = charge_pc
    print junction_pwell{$stage}_{$side}_dnw{$stage}_est_peak_ma junction_pwell{$stage}_{$side}_dnw{$stage}_est_charge_pc
    if peak_ma > pwell_peak_max_ma
      let pwell_peak_max_ma = peak_ma
    end
    let pwell_charge_total_pc = pwell_charge_total_pc + charge_pc
  end
end
let charge = integ(pwell_all * early)
let junction_pwell_dnw_est_peak_max_ma      = pwell_peak_max_ma
let junction_pwell_dnw_est_charge_total_pc  = pwell_charge_total_pc
let junction_pwell_dnw_est_charge_start_pc  = 1e12 * charge[length(charge) - 1]
print junction_pwell_dnw_est_peak_max_ma junction_pwell_dnw_est_charge_total_pc junction_pwell_dnw_est_charge_start_pc

* ============================================================================
* Substrate injection, estimated
* ============================================================================
* Every forward p+ junction in an n-well or deep n-well is the emitter of a
* vertical PNP to the substrate, taken with the kit's pnp_beta. The p-well
* to deep n-well to substrate path has no kit model and is counted whole.
* The guard ring collects at most this sum, so guard_ring_est is a bound.
let alpha = pnp_beta / (1 + pnp_beta)
let substrate = pwell_all
foreach name $pplus_junctions
  let substrate = substrate + alpha * i_{$name} * (i_{$name} gt 0) * from
end
let substrate_peak_ma   = 1e3 * vecmax(substrate)
let substrate_charge    = integ(substrate)
let substrate_charge_pc = 1e12 * substrate_charge[length(substrate_charge) - 1]
let charge = integ(substrate * early)
let pnp_alpha                      = alpha
let guard_ring_est_peak_ma         = substrate_peak_ma
let guard_ring_est_charge_pc       = substrate_charge_pc
let guard_ring_est_charge_start_pc = 1e12 * charge[length(charge) - 1]
print pnp_alpha guard_ring_est_peak_ma guard_ring_est_charge_pc guard_ring_est_charge_start_pc
.endc
