v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_comp.sch   comparator with trip-exact one-sided hysteresis
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=port1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=port2 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=port3 lab=nbias}
C {devices/opin.sym} -400 -280 0 0 {name=port4 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=port5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=port6 lab=vss}
T {----------------------------------------
INPUT STAGE
----------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[7:0] L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, 8 units of W 1.5 L 4 off the nbias reference (W 2 L 4), 8 uA at tt. The eighth unit pays for the drawn wiring on stage1 and stage2 at ff} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=diode}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {weak inversion, for drain room at 1.62 V. Kept small: its triode charge sets the recovery of stage1, and the loads set the offset} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=M4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l13 lab=diode}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 lab=diode}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l16 lab=vdd}
T {lvt loads, the standard pfet leaves the pair no drain room at ss. Strong inversion keeps their share of the offset low} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=M6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l17 lab=stage1}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l20 lab=vdd}
T {----------------------------------------
HYSTERESIS
----------------------------------------} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 L=4 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {about 1/8 of the tail: 10 to 12 mV at inp. Same L and near the same W as a tail unit, so the ratio holds over process} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 lab=diode}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l27 lab=hold}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l28 lab=vss}
T {out high: the current loads the diode side and lowers the falling trip} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l30 lab=stage2}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l31 lab=hold}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l32 lab=vss}
T {out low: the current goes to vdd, so the rising trip has no term from it. Steered, not switched, so that hold never floats} 600 -260 0 0 0.2 0.2 {}
T {----------------------------------------
GAIN STAGE AND OUTPUT
----------------------------------------} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M9 L=1 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l33 lab=stage2}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l36 lab=vdd}
T {W/L set so that stage 2 balances against one sink unit at the stage1 rest level. Small gate, stage1 is the slow node} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M10 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l37 lab=stage2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 720 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l42 lab=stage2}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l44 lab=vdd}
T {drives one standard-cell input} 940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 lab=stage2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l48 lab=vss}
T {----------------------------------------
UNBIASED STOP
----------------------------------------} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M13 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l49 lab=idle}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l52 lab=vdd}
T {weak pull-up, under 1 uA at ff. Loses to M14 once nbias carries current. L kept off the 20 um model bin edge} 1240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M14 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l53 lab=idle}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l57 lab=stage2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=idle}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=vss}
T {holds stage2 low while nbias is at 0 V, so out reads stop} 1440 -60 0 0 0.2 0.2 {}
