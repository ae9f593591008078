v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_sink.sch   wide-swing cascode stimulation sink, 1:10
----------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -500 0 0 {name=port1 lab=istim}
C {devices/opin.sym} -400 -460 0 0 {name=port2 lab=elec}
C {devices/ipin.sym} -400 -420 0 0 {name=port3 lab=on}
C {devices/iopin.sym} -400 -380 0 0 {name=port4 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=port5 lab=vss}
T {----------------------------------------
INPUT BRANCH
----------------------------------------} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=0.69 L=113 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=istim}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {self bias, 10 uA x 54 kOhm sets input_drain near 0.3 V at tt. Widths 0.69 keep it short} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -500 0 0 {name=M2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l4 lab=mirror}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l5 lab=istim}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l6 lab=input_drain}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l7 lab=input_drain}
T {replica of one output cascode at the same current, so input_drain tracks output_drain. Own p-well, body on source} 190 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -360 0 0 {name=M1 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l8 lab=input_drain}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l11 lab=vss}
T {one mirror unit, 12.5 um2. The mirror node carries eleven gates and sets turn-on:
18 um2 settled in 95 ns at ff, 12.5 um2 in 74 ns, for 0.85% sigma of output current} 190 -330 0 0 0.2 0.2 {}
T {----------------------------------------
OUTPUT UNITS
----------------------------------------} 600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=M13 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l12 lab=elec}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l13 lab=cascode_gate}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l14 lab=output_drain}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l15 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=M3 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l16 lab=output_drain}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -500 0 0 {name=M14 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -530 0 0 {name=l20 lab=elec}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l21 lab=cascode_gate}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l22 lab=output_drain}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l23 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 0 {name=M4 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l24 lab=output_drain}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -500 0 0 {name=M15 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -530 0 0 {name=l28 lab=elec}
C {devices/lab_pin.sym} 900 -500 0 0 {name=l29 lab=cascode_gate}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l30 lab=output_drain}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l31 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 920 -360 0 0 {name=M5 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -390 0 0 {name=l32 lab=output_drain}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -500 0 0 {name=M16 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l36 lab=elec}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l37 lab=cascode_gate}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l38 lab=output_drain}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l39 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -360 0 0 {name=M6 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l40 lab=output_drain}
C {devices/lab_pin.sym} 1060 -360 0 0 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -500 0 0 {name=M17 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -530 0 0 {name=l44 lab=elec}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l45 lab=cascode_gate}
C {devices/lab_pin.sym} 1260 -470 0 0 {name=l46 lab=output_drain}
C {devices/lab_pin.sym} 1260 -500 0 0 {name=l47 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -360 0 0 {name=M7 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -390 0 0 {name=l48 lab=output_drain}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l49 lab=mirror}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 -360 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M18 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l52 lab=elec}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l53 lab=cascode_gate}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l54 lab=output_drain}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l55 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -360 0 0 {name=M8 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l56 lab=output_drain}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -500 0 0 {name=M19 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l60 lab=elec}
C {devices/lab_pin.sym} 1540 -500 0 0 {name=l61 lab=cascode_gate}
C {devices/lab_pin.sym} 1580 -470 0 0 {name=l62 lab=output_drain}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l63 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -360 0 0 {name=M9 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=l64 lab=output_drain}
C {devices/lab_pin.sym} 1540 -360 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -500 0 0 {name=M20 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l68 lab=elec}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l69 lab=cascode_gate}
C {devices/lab_pin.sym} 1740 -470 0 0 {name=l70 lab=output_drain}
C {devices/lab_pin.sym} 1740 -500 0 0 {name=l71 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -360 0 0 {name=M10 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -390 0 0 {name=l72 lab=output_drain}
C {devices/lab_pin.sym} 1700 -360 0 0 {name=l73 lab=mirror}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1740 -360 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -500 0 0 {name=M21 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l76 lab=elec}
C {devices/lab_pin.sym} 1860 -500 0 0 {name=l77 lab=cascode_gate}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l78 lab=output_drain}
C {devices/lab_pin.sym} 1900 -500 0 0 {name=l79 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -360 0 0 {name=M11 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -390 0 0 {name=l80 lab=output_drain}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l81 lab=mirror}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1900 -360 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 -500 0 0 {name=M22 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -530 0 0 {name=l84 lab=elec}
C {devices/lab_pin.sym} 2020 -500 0 0 {name=l85 lab=cascode_gate}
C {devices/lab_pin.sym} 2060 -470 0 0 {name=l86 lab=output_drain}
C {devices/lab_pin.sym} 2060 -500 0 0 {name=l87 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -360 0 0 {name=M12 L=2.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -390 0 0 {name=l88 lab=output_drain}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l89 lab=mirror}
C {devices/lab_pin.sym} 2060 -330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l91 lab=vss}
T {ten cascode units, L 1 for output resistance, W 5 keeps their gate charge small for fast turn-on. Body on output_drain in their own p-well over deep n-well, so impact-ionisation current returns through the mirror} 630 -580 0 0 0.2 0.2 {}
T {ten mirror units, each a copy of M1} 630 -310 0 0 0.2 0.2 {}
T {Units carry plain names, not a vector name: ngspice reads @m device currents
only for names without brackets, and the sink bench reads isub of each cascode} 630 -260 0 0 0.2 0.2 {}
T {----------------------------------------
SWITCH
----------------------------------------} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l93 lab=on}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l94 lab=off}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l96 lab=off}
C {devices/lab_pin.sym} -20 20 0 0 {name=l97 lab=on}
C {devices/lab_pin.sym} 20 50 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 20 0 0 {name=l99 lab=vss}
T {minimum inverter, drives two small gates} 30 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l100 lab=cascode_gate}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l101 lab=off}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l102 lab=istim}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l103 lab=vdd}
T {pass device, about 1 ns into the ten cascode gates. A pfet alone, because istim sits too high for an nfet at 1.62 V} 230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=M26 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l104 lab=cascode_gate}
C {devices/lab_pin.sym} 180 20 0 0 {name=l105 lab=off}
C {devices/lab_pin.sym} 220 50 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 220 20 0 0 {name=l107 lab=vss}
T {holds the cascode gates at vss while off. L 0.5 keeps its leakage out of istim at ff} 230 70 0 0 0.2 0.2 {}
T {----------------------------------------
DEEP N-WELL
----------------------------------------} 700 -220 0 0 0.3 0.3 {}
T {M2 and the ten cascode units sit in two p-wells over one deep n-well tied to vdd.
The well junctions are left out: the kit's pw2dn and ps2dn diode models carry about 1e-9 Ohm
in series, and with them the operating point lost 8 uA at output_drain and 1 uA at input_drain} 700 -160 0 0 0.2 0.2 {}
T {----------------------------------------
WIRE LOADS
----------------------------------------} 700 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 700 120 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 700 90 0 0 {name=l108 lab=istim}
C {devices/lab_pin.sym} 700 150 0 0 {name=l109 lab=vss}
C {devices/capa.sym} 860 120 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 860 90 0 0 {name=l110 lab=mirror}
C {devices/lab_pin.sym} 860 150 0 0 {name=l111 lab=vss}
C {devices/capa.sym} 1020 120 0 0 {name=C3 m=1 value=8f}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l112 lab=output_drain}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l113 lab=vss}
C {devices/capa.sym} 1180 120 0 0 {name=C4 m=1 value=6f}
C {devices/lab_pin.sym} 1180 90 0 0 {name=l114 lab=cascode_gate}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l115 lab=vss}
C {devices/capa.sym} 1340 120 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 1340 90 0 0 {name=l116 lab=elec}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l117 lab=vss}
T {estimated wire loads} 730 170 0 0 0.2 0.2 {}
