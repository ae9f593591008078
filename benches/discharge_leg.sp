discharge_leg
* ----------------------------------------------------------------------------
* discharge_leg.sp   tb_discharge alone into the macro's node loads
* ----------------------------------------------------------------------------

* ============================================================================
* Sources and loads
* ============================================================================
* The rail holds 500 pF, a stage-4 flying capacitor and the divider's
* ladder; each stage output two 40 pF flying capacitors.
.param rail_v = 6.0
vsupply  vdd     0      {vdd}
venable  en_src  0      pwl(0 {vdd} 1u {vdd} {1u+1n} 0)
renable  en_src  en     1k
crail    vhv     0      540p
cpump1   pump1   0      80p
cpump2   pump2   0      80p
cpump3   pump3   0      80p
celec    elec    0      100p

xdut     en vhv pump1 pump2 pump3 elec vdd 0 tb_discharge

.ic v(vhv)={rail_v} v(elec)={rail_v}
+   v(pump1)={vdd + (rail_v - vdd) / 4} v(pump2)={vdd + 2 * (rail_v - vdd) / 4}
+   v(pump3)={vdd + 3 * (rail_v - vdd) / 4}

* ============================================================================
* Measures
* ============================================================================
.control
tran 50n 150u
meas tran t_vhv   when v(vhv)=0.5 fall=1
meas tran t_pump1 when v(pump1)=0.5 fall=1
meas tran t_pump2 when v(pump2)=0.5 fall=1
meas tran t_pump3 when v(pump3)=0.5 fall=1
meas tran t_elec  when v(elec)=0.5 fall=1
let last = t_vhv
if t_pump1 > last
  let last = t_pump1
end
if t_pump2 > last
  let last = t_pump2
end
if t_pump3 > last
  let last = t_pump3
end
if t_elec > last
  let last = t_elec
end
let discharge_us = (last - 1u) * 1e6
let peak_ma = vecmax(abs(deriv(v(vhv)))) * 540p * 1e3
echo "discharge_us = $&discharge_us"
echo "peak_ma = $&peak_ma"
.endc

.end
