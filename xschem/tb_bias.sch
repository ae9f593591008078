v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_bias.sch   beta-multiplier bias with start-up and bias_ok
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=port1 lab=en}
C {devices/opin.sym} -400 -360 0 0 {name=port2 lab=nbias}
C {devices/opin.sym} -400 -320 0 0 {name=port3 lab=bias_ok}
C {devices/iopin.sym} -400 -280 0 0 {name=port4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=port5 lab=vss}
T {----------------------------------------
BETA MULTIPLIER
----------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=core}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {lvt mirror, leaves M4 to M7 drain room at 1.62 V} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=core}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=core}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
T {K = 4, weak to moderate inversion, so the current is near n Ut ln4 over R1} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l14 lab=core}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l15 lab=source}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l18 lab=core}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l19 lab=source}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l22 lab=core}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l23 lab=source}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l26 lab=core}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l27 lab=source}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 40 0 0 {name=R1 L=85.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 10 0 0 {name=l29 lab=source}
C {devices/lab_pin.sym} 160 70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 140 40 0 0 {name=l31 lab=vss}
T {1.4 uA at tt, 1.1 at ss, 2.0 at ff. 42.6 kOhm at tt, the value of the earlier W 1 L 133 in the fixed-width model the layout generator draws} 190 -20 0 0 0.2 0.2 {}
T {----------------------------------------
OUTPUT REFERENCE
----------------------------------------} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l39 lab=vss}
T {nbias reference: nfet_01v8 W 2 L 4 at the core current. tb_comp mirrors it with L 4 units} 940 -260 0 0 0.2 0.2 {}
T {----------------------------------------
CURRENT CHECK
----------------------------------------} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -400 0 0 {name=R2 L=1114.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l41 lab=check}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 lab=vss}
T {1.2 MOhm, bias_ok threshold near half the nominal current. Same poly as R1, so the fraction does not move with sheet resistance. 0.35 um wide for the least area} 1230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l43 lab=check}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l47 lab=bias_ok}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l48 lab=check}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l51 lab=bias_ok}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l52 lab=check}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l54 lab=vss}
T {----------------------------------------
START-UP
----------------------------------------} 1700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 0 {name=l55 lab=stack}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l56 lab=enable_b}
C {devices/lab_pin.sym} 1720 -530 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1720 -500 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l59 lab=kick}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l60 lab=bias_ok}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l61 lab=stack}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l63 lab=kick}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l64 lab=enable_b}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l67 lab=kick}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l68 lab=bias_ok}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M17 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l71 lab=mirror}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l72 lab=kick}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l74 lab=vss}
T {kick, pulls the mirror gate while en is high and bias_ok is low, released once running. Long and narrow to limit the overshoot, L kept off the 20 um model bin edge} 2140 -260 0 0 0.2 0.2 {}
T {----------------------------------------
ENABLE
----------------------------------------} 2400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l75 lab=enable_b}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l76 lab=en}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l79 lab=enable_b}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l83 lab=mirror}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 2620 -430 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l86 lab=vdd}
T {en low: mirror gate to vdd, core and nbias to vss, so no current flows} 2640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l87 lab=core}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l88 lab=enable_b}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l91 lab=nbias}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l92 lab=enable_b}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l94 lab=vss}
