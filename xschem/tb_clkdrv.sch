v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tb_clkdrv.sch   tapered drivers for the two pump phases
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {Phase split} -200 -620 0 0 0.3 0.3 {}
T {In-phase chain} -200 -220 0 0 0.3 0.3 {}
T {Inverted chain} -200 280 0 0 0.3 0.3 {}
T {M1, M2 invert ckg and the pass gate M3, M4 matches their delay,
so the two identical chains start within 30 ps of each other.
ckg sees about 11 fF, a light load for the kit clock gate.} 700 -620 0 0 0.2 0.2 {}
T {Both chains taper by about six a stage. The last inverter
makes 3.3 ns edges into 162 pF at ss (four 40 pF flying
capacitors grounded, the worst case). Its PMOS is 3.8 times
the NMOS width, being 5.7 times weaker per um at ss.} 1300 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=ckg}
C {devices/opin.sym} -600 -660 0 0 {name=p2 lab=ph}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=phb}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -540 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l6 lab=split_b}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l7 lab=ckg}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l10 lab=split_b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=ckg}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l14 lab=split_a}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l16 lab=ckg}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l18 lab=split_a}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l20 lab=ckg}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l22 lab=ph1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l23 lab=split_a}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M6 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l26 lab=ph1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l27 lab=split_a}
C {devices/lab_pin.sym} 20 130 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l30 lab=ph2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l31 lab=ph1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l34 lab=ph2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l35 lab=ph1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9 L=0.15 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l38 lab=ph3}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l39 lab=ph2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l42 lab=ph3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l43 lab=ph2}
C {devices/lab_pin.sym} 620 130 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M11 L=0.15 W=840 nf=168 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l46 lab=ph}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=ph3}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M12 L=0.15 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l50 lab=ph}
C {devices/lab_pin.sym} 880 100 0 0 {name=l51 lab=ph3}
C {devices/lab_pin.sym} 920 130 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l54 lab=phb1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l55 lab=split_b}
C {devices/lab_pin.sym} 20 370 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M14 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l58 lab=phb1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l59 lab=split_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M15 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l62 lab=phb2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l63 lab=phb1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M16 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l66 lab=phb2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l67 lab=phb1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M17 L=0.15 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l70 lab=phb3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l71 lab=phb2}
C {devices/lab_pin.sym} 620 370 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M18 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l74 lab=phb3}
C {devices/lab_pin.sym} 580 600 0 0 {name=l75 lab=phb2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M19 L=0.15 W=840 nf=168 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l78 lab=phb}
C {devices/lab_pin.sym} 880 400 0 0 {name=l79 lab=phb3}
C {devices/lab_pin.sym} 920 370 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M20 L=0.15 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l82 lab=phb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l83 lab=phb3}
C {devices/lab_pin.sym} 920 630 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l85 lab=vss}
