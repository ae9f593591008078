v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_discharge.sch   rail and pump discharge while disabled
----------------------------------------------------------------} -400 -960 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -760 0 0 {name=port1 lab=en}
C {devices/iopin.sym} -400 -720 0 0 {name=port2 lab=vhv}
C {devices/iopin.sym} -400 -680 0 0 {name=port3 lab=pump1}
C {devices/iopin.sym} -400 -640 0 0 {name=port4 lab=pump2}
C {devices/iopin.sym} -400 -600 0 0 {name=port5 lab=pump3}
C {devices/iopin.sym} -400 -560 0 0 {name=port6 lab=elec}
C {devices/iopin.sym} -400 -520 0 0 {name=port7 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=port8 lab=vss}
T {----------------------------------------
GATE DRIVE
----------------------------------------} 0 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -760 0 0 {name=Mdrive_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -730 0 0 {name=l1 lab=disabled}
C {devices/lab_pin.sym} 180 -790 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -620 0 0 {name=Mdrive_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l5 lab=disabled}
C {devices/lab_pin.sym} 180 -590 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 140 -620 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l8 lab=vss}
T {Low en turns every switch on. 1.8 V devices,
since the gates below hold only 50 um of thick oxide.} 220 -720 0 0 0.2 0.2 {}
T {----------------------------------------
DISCHARGE LEGS
----------------------------------------} 600 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 620 -760 0 0 {name=Rrail L=240 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -790 0 0 {name=l9 lab=vhv}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l10 lab=rail_leg}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=Mrail L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 0 {name=l12 lab=rail_leg}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l14 lab=disabled}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 -760 0 0 {name=Rpump3 L=380 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -790 0 0 {name=l16 lab=pump3}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l17 lab=pump3_leg}
C {devices/lab_pin.sym} 1000 -760 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -560 0 0 {name=Mpump3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l19 lab=pump3_leg}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l21 lab=disabled}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 -760 0 0 {name=Rpump2 L=400 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -790 0 0 {name=l23 lab=pump2}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l24 lab=pump2_leg}
C {devices/lab_pin.sym} 1400 -760 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -560 0 0 {name=Mpump2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l26 lab=pump2_leg}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l28 lab=disabled}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1820 -760 0 0 {name=Rpump1 L=380 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -790 0 0 {name=l30 lab=pump1}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l31 lab=pump1_leg}
C {devices/lab_pin.sym} 1800 -760 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -560 0 0 {name=Mpump1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -590 0 0 {name=l33 lab=pump1_leg}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l35 lab=disabled}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l36 lab=vss}
T {Equal time constants, about 15 us at tt, so every stage
node falls in step with the rail and no stage device sees
more than its stage gain across its gate.
Rrail 27 kOhm against 540 pF (500 pF rail, stage 4 fly_b,
divider): 0.41 mA peak from 9.9 V at ff, 2.85 um wide for it.
Rpump 175 kOhm against two 40 pF flying caps. pump2 is 5%
longer to match the rail (block run, tt).
Each switch is small beside its resistor, so the legs
keep their ratio at every corner.
Mrail is 10 um, not 20, to keep its leakage near 3 nA at
ff 85 C and 6.6 V (6.5 nA at 20 um).} 600 -460 0 0 0.2 0.2 {}
T {----------------------------------------
ELECTRODE CLAMP
----------------------------------------} 2300 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -760 0 0 {name=Melec L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -790 0 0 {name=l37 lab=elec}
C {devices/lab_pin.sym} 2320 -730 0 0 {name=l38 lab=clamp_source}
C {devices/lab_pin.sym} 2280 -760 0 0 {name=l39 lab=disabled}
C {devices/lab_pin.sym} 2320 -760 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -560 0 0 {name=Mrail_side L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -590 0 0 {name=l41 lab=vhv}
C {devices/lab_pin.sym} 2320 -530 0 0 {name=l42 lab=clamp_source}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l43 lab=disabled}
C {devices/lab_pin.sym} 2320 -560 0 0 {name=l44 lab=vss}
T {Back to back with the sources joined: enabled, the joint
floats near 0 V, so neither gate oxide sees more than 5.5 V
while elec and vhv stand at up to 6.6 V on the drains.
The pair conducts once elec falls below vdd less a threshold,
and holds elec within 0.1 V of the falling rail while a
charged double layer drives up to 50 uA through it.} 2360 -460 0 0 0.2 0.2 {}
