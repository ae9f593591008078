v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_sink.sch   cascoded 1:10 stimulation sink
----------------------------------------------------------------} -400 -960 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -760 0 0 {name=port1 lab=istim}
C {devices/opin.sym} -400 -720 0 0 {name=port2 lab=elec}
C {devices/ipin.sym} -400 -680 0 0 {name=port3 lab=on}
C {devices/iopin.sym} -400 -640 0 0 {name=port4 lab=vdd}
C {devices/iopin.sym} -400 -600 0 0 {name=port5 lab=vss}
T {----------------------------------------
INPUT BRANCH
----------------------------------------} 0 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -700 0 0 {name=Mcin L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -730 0 0 {name=l1 lab=istim}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l2 lab=vcb}
C {devices/lab_pin.sym} 180 -670 0 0 {name=l3 lab=input_drain}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l4 lab=input_drain}
C {sky130_fd_pr/nfet_01v8.sym} 160 -560 0 0 {name=Min L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -590 0 0 {name=l5 lab=input_drain}
C {devices/lab_pin.sym} 140 -560 0 0 {name=l6 lab=istim}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l8 lab=vss}
T {replica of one output cascode, so input_drain
tracks output_drain. Own p-well, body on source} 190 -780 0 0 0.2 0.2 {}
T {mirror unit W 36 L 10. L sets the matching, W/L 3.6 keeps vdsat
near 0.13 V at ss so vcb fits 0.5 V below vdd} 190 -520 0 0 0.2 0.2 {}
T {----------------------------------------
OUTPUT UNITS
----------------------------------------} 600 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -700 0 0 {name=Mcas1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l9 lab=elec}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l10 lab=cascode_gate}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l11 lab=output_drain}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l12 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=Mout1 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 0 {name=l13 lab=output_drain}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l14 lab=istim}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -700 0 0 {name=Mcas2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -730 0 0 {name=l17 lab=elec}
C {devices/lab_pin.sym} 740 -700 0 0 {name=l18 lab=cascode_gate}
C {devices/lab_pin.sym} 780 -670 0 0 {name=l19 lab=output_drain}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l20 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 760 -560 0 0 {name=Mout2 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -590 0 0 {name=l21 lab=output_drain}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l22 lab=istim}
C {devices/lab_pin.sym} 780 -530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -700 0 0 {name=Mcas3 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 -730 0 0 {name=l25 lab=elec}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l26 lab=cascode_gate}
C {devices/lab_pin.sym} 940 -670 0 0 {name=l27 lab=output_drain}
C {devices/lab_pin.sym} 940 -700 0 0 {name=l28 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 920 -560 0 0 {name=Mout3 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -590 0 0 {name=l29 lab=output_drain}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l30 lab=istim}
C {devices/lab_pin.sym} 940 -530 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 940 -560 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -700 0 0 {name=Mcas4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=l33 lab=elec}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l34 lab=cascode_gate}
C {devices/lab_pin.sym} 1100 -670 0 0 {name=l35 lab=output_drain}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=l36 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -560 0 0 {name=Mout4 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -590 0 0 {name=l37 lab=output_drain}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l38 lab=istim}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1100 -560 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -700 0 0 {name=Mcas5 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l41 lab=elec}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l42 lab=cascode_gate}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l43 lab=output_drain}
C {devices/lab_pin.sym} 1260 -700 0 0 {name=l44 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -560 0 0 {name=Mout5 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -590 0 0 {name=l45 lab=output_drain}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l46 lab=istim}
C {devices/lab_pin.sym} 1260 -530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -700 0 0 {name=Mcas6 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l49 lab=elec}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l50 lab=cascode_gate}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l51 lab=output_drain}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l52 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -560 0 0 {name=Mout6 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l53 lab=output_drain}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l54 lab=istim}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -700 0 0 {name=Mcas7 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -730 0 0 {name=l57 lab=elec}
C {devices/lab_pin.sym} 1540 -700 0 0 {name=l58 lab=cascode_gate}
C {devices/lab_pin.sym} 1580 -670 0 0 {name=l59 lab=output_drain}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l60 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -560 0 0 {name=Mout7 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -590 0 0 {name=l61 lab=output_drain}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l62 lab=istim}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -700 0 0 {name=Mcas8 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -730 0 0 {name=l65 lab=elec}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l66 lab=cascode_gate}
C {devices/lab_pin.sym} 1740 -670 0 0 {name=l67 lab=output_drain}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l68 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -560 0 0 {name=Mout8 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l69 lab=output_drain}
C {devices/lab_pin.sym} 1700 -560 0 0 {name=l70 lab=istim}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -700 0 0 {name=Mcas9 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -730 0 0 {name=l73 lab=elec}
C {devices/lab_pin.sym} 1860 -700 0 0 {name=l74 lab=cascode_gate}
C {devices/lab_pin.sym} 1900 -670 0 0 {name=l75 lab=output_drain}
C {devices/lab_pin.sym} 1900 -700 0 0 {name=l76 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -560 0 0 {name=Mout9 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -590 0 0 {name=l77 lab=output_drain}
C {devices/lab_pin.sym} 1860 -560 0 0 {name=l78 lab=istim}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 -700 0 0 {name=Mcas10 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -730 0 0 {name=l81 lab=elec}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l82 lab=cascode_gate}
C {devices/lab_pin.sym} 2060 -670 0 0 {name=l83 lab=output_drain}
C {devices/lab_pin.sym} 2060 -700 0 0 {name=l84 lab=output_drain}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -560 0 0 {name=Mout10 L=10 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l85 lab=output_drain}
C {devices/lab_pin.sym} 2020 -560 0 0 {name=l86 lab=istim}
C {devices/lab_pin.sym} 2060 -530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2060 -560 0 0 {name=l88 lab=vss}
T {ten cascode units W 40 L 1: wide for a low Vgs, so vcb fits under vdd - 0.5 V at ss.
L 0.5 lost the ratio to DIBL. Body on output_drain in their own p-well over deep n-well,
so impact-ionisation current returns through the mirror} 630 -800 0 0 0.2 0.2 {}
T {ten mirror units, each a copy of Min} 630 -500 0 0 0.2 0.2 {}
T {Units carry plain names, not a vector name: ngspice reads @m device currents
only for names without brackets, and the schematic-only sink deck reads isub of each cascode} 630 -460 0 0 0.2 0.2 {}
T {----------------------------------------
CASCODE BIAS
----------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=Mpref L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l90 lab=pbias}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l91 lab=pbias}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=Mref L=10 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l93 lab=pbias}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l94 lab=istim}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l96 lab=vss}
T {unit copy at a tenth of the width, about 1 uA into the pfet mirror} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=Mpb1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l98 lab=pbias}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l99 lab=vcb}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -260 0 0 {name=Mpb2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l102 lab=pbias}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l103 lab=vcb}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -260 0 0 {name=Mpb3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -290 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l107 lab=vcb}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -260 0 0 {name=Mhb L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l109 lab=vcb}
C {devices/lab_pin.sym} 660 -260 0 0 {name=l110 lab=vcb}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l111 lab=bias_tail}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l112 lab=bias_tail}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=Mtb L=9.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l113 lab=bias_tail}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l114 lab=vcb}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l116 lab=vss}
T {vcb = Vgs of a cascode replica at the output current density plus the drop of Mtb.
Mhb has its own p-well, body on source. Three pfet copies (3 uA) restore vcb
within a few us of each turn-on} 710 -340 0 0 0.2 0.2 {}
T {triode, gate on vcb: output_drain sits 70 to 160 mV above vdsat} 710 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -200 0 0 {name=C1 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l161 lab=vcb}
C {devices/lab_pin.sym} 940 -170 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -200 0 0 {name=C2 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l163 lab=vcb}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -200 0 0 {name=C3 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l165 lab=vcb}
C {devices/lab_pin.sym} 1180 -170 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C4 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l167 lab=vcb}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -200 0 0 {name=C5 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l169 lab=vcb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -200 0 0 {name=C6 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -230 0 0 {name=l171 lab=vcb}
C {devices/lab_pin.sym} 1540 -170 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -200 0 0 {name=C7 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -230 0 0 {name=l173 lab=vcb}
C {devices/lab_pin.sym} 1660 -170 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -200 0 0 {name=C8 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l175 lab=vcb}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C9 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l177 lab=vcb}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -200 0 0 {name=C10 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l179 lab=vcb}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -200 0 0 {name=C11 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -230 0 0 {name=l181 lab=vcb}
C {devices/lab_pin.sym} 2140 -170 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -200 0 0 {name=C12 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -230 0 0 {name=l183 lab=vcb}
C {devices/lab_pin.sym} 2260 -170 0 0 {name=l184 lab=vss}
T {about 20 pF: the cascode gates and their coupling to elec
draw 1.1 to 1.4 pC from vcb at each turn-on. Twelve units of 28.8 um,
the largest square the layout generator draws, replace four of 50 um
(20.17 against 20.15 pF)} 910 -120 0 0 0.2 0.2 {}
T {----------------------------------------
SWITCH
----------------------------------------} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Minvp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l126 lab=on}
C {devices/lab_pin.sym} 20 190 0 0 {name=l127 lab=off}
C {devices/lab_pin.sym} 20 160 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Minvn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l129 lab=off}
C {devices/lab_pin.sym} -20 280 0 0 {name=l130 lab=on}
C {devices/lab_pin.sym} 20 310 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=l132 lab=vss}
T {inverter, drives the pass and pull-down gates} 30 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=Mpass L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l133 lab=vcb}
C {devices/lab_pin.sym} 220 160 0 0 {name=l134 lab=off}
C {devices/lab_pin.sym} 260 190 0 0 {name=l135 lab=cascode_gate}
C {devices/lab_pin.sym} 260 160 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=Mpull L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 0 {name=l137 lab=cascode_gate}
C {devices/lab_pin.sym} 220 280 0 0 {name=l138 lab=off}
C {devices/lab_pin.sym} 260 310 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 260 280 0 0 {name=l140 lab=vss}
T {Mpass joins the cascode gates to vcb, wide for a fast turn-on.
Mpull holds them at vss while on is low} 270 90 0 0 0.2 0.2 {}
T {----------------------------------------
KICK COMPENSATION
----------------------------------------} 700 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=Mcompp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 680 160 0 0 {name=l142 lab=on}
C {devices/lab_pin.sym} 720 190 0 0 {name=l143 lab=comp}
C {devices/lab_pin.sym} 720 160 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=Mcompn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l145 lab=comp}
C {devices/lab_pin.sym} 680 280 0 0 {name=l146 lab=on}
C {devices/lab_pin.sym} 720 310 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 720 280 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=Mdum1 L=10 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 190 0 0 {name=l149 lab=comp}
C {devices/lab_pin.sym} 900 220 0 0 {name=l150 lab=istim}
C {devices/lab_pin.sym} 940 250 0 0 {name=l151 lab=comp}
C {devices/lab_pin.sym} 940 220 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=Mdum2 L=10 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l153 lab=comp}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l154 lab=istim}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l155 lab=comp}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=Mdum3 L=10 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l157 lab=comp}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l158 lab=istim}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l159 lab=comp}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l160 lab=vss}
T {mirror units with source and drain on comp. When on rises, comp falls and their channels take from
the mirror gate the charge the output units give back as they leave triode. Three of W 34 (0.28 of
the output area) balance the edge charge between ss and ff} 730 330 0 0 0.2 0.2 {}
T {----------------------------------------
DEEP N-WELL
----------------------------------------} 1600 20 0 0 0.3 0.3 {}
T {Mcin, Mhb and the ten cascode units each sit in their own p-well over one deep n-well tied to vdd.
The well junctions are left out: the kit's pw2dn and ps2dn diode models carry about 1e-9 Ohm
in series, and with them the operating point lost 8 uA at output_drain and 1 uA at input_drain} 1600 100 0 0 0.2 0.2 {}
