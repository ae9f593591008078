v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_pump_stage.sch   cross-coupled pump stage with dynamic bulks
----------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {Transfer switches} -600 -420 0 0 0.3 0.3 {}
T {M1, M2: 47 Ohm at ss with 1.6 V of gate drive, 164 Ohm
at 1.1 V. In regulation the drive at the end of a transfer
falls to the stage gain, (6.0 - vdd) / 4, about 1.1 V.} -200 -330 0 0 0.2 0.2 {}
T {M3, M4: 66 Ohm at ss with 1.6 V, 690 Ohm at 1.1 V,
where the PMOS sits near its threshold. Doubling M1 to M4
shortens the transfer tail at ss but costs 0.19 vdd of Voc
at ff and gives no more current at 6.0 V.} -200 290 0 0 0.2 0.2 {}
T {P-well selectors} 1300 -420 0 0 0.3 0.3 {}
T {M5, M7 hold the p-well at the input while the flying node
is high. At 10 um they keep the well from being lifted
through the switch junctions when the node jumps.
M6, M8 share the main switch gate, so the well follows
the flying node whenever that node is the lower.} 1300 -330 0 0 0.2 0.2 {}
T {N-well selectors} 1300 80 0 0 0.3 0.3 {}
T {M9, M11 hold the n-well at the output. Stage 4 output is
the stiff rail, so 40 um keeps the well from being dragged
below it at each falling edge. M10, M12 (20 um) follow the
flying node up within the clock edge.} 1300 290 0 0 0.2 0.2 {}
T {Flying capacitors} 0 520 0 0 0.3 0.3 {}
T {22 units of 30 x 30 um at 1.82 pF make 40.0 pF
per branch. Top plate on the flying node.} -200 790 0 0 0.2 0.2 {}
T {Deep n-well} 2500 520 0 0 0.3 0.3 {}
T {The p-well to deep n-well junction (about 0.15 pF a well)
is not drawn. The kit's pw2dn diode stalls the transient in
the sign-off model set (timestep too small at dnw). The
selectors M5 to M8 are sized with that capacitance included.} 2500 580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -600 -660 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -620 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=phb}
C {devices/iopin.sym} -600 -540 0 0 {name=p5 lab=dnw}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -350 -700 0 0 {name=p7 lab=fly_a}
C {devices/iopin.sym} -350 -660 0 0 {name=p8 lab=fly_b}
C {devices/iopin.sym} -350 -620 0 0 {name=p9 lab=pwell_a}
C {devices/iopin.sym} -350 -580 0 0 {name=p10 lab=pwell_b}
C {devices/iopin.sym} -350 -540 0 0 {name=p11 lab=nwell_a}
C {devices/iopin.sym} -350 -500 0 0 {name=p12 lab=nwell_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 lab=fly_a}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=fly_b}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l10 lab=pwell_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M2 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l11 lab=fly_b}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 lab=fly_a}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l14 lab=pwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=fly_b}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=fly_a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 lab=nwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=M4 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 680 200 0 0 {name=l20 lab=fly_a}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=fly_b}
C {devices/lab_pin.sym} 720 200 0 0 {name=l22 lab=nwell_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M5 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l23 lab=pwell_a}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l24 lab=fly_a}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l25 lab=in}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l26 lab=pwell_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l27 lab=pwell_a}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l28 lab=fly_b}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l29 lab=fly_a}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l30 lab=pwell_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l31 lab=pwell_b}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l32 lab=fly_b}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l34 lab=pwell_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l35 lab=pwell_b}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l36 lab=fly_a}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l37 lab=fly_b}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l38 lab=pwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=M9 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l39 lab=nwell_a}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l40 lab=fly_a}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l42 lab=nwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M10 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=nwell_a}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l44 lab=fly_b}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l45 lab=fly_a}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l46 lab=nwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 200 0 0 {name=M11 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l47 lab=nwell_b}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l48 lab=fly_b}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l50 lab=nwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 200 0 0 {name=M12 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l51 lab=nwell_b}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l52 lab=fly_a}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l53 lab=fly_b}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l54 lab=nwell_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C1[21:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l55 lab=fly_a}
C {devices/lab_pin.sym} 0 730 0 0 {name=l56 lab=ph}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=C2[21:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l57 lab=fly_b}
C {devices/lab_pin.sym} 700 730 0 0 {name=l58 lab=phb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 200 0 0 {name=M13 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l67 lab=dnw}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l68 lab=fly_b}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l69 lab=nwell_a}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l70 lab=dnw}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 200 0 0 {name=M14 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l71 lab=dnw}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l72 lab=fly_a}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l73 lab=nwell_b}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l74 lab=dnw}
T {Deep n-well selector} 2500 80 0 0 0.3 0.3 {}
T {M13, M14 hold the deep n-well at the higher of the two
n-wells, the highest node of the stage, so no p-well in it is
forward-biased from rest or through start-up. A well on the
stage output was 1.55 V below its p-wells at the first edges.
Their gates are on the flying nodes, which swing a full phase
apart. Gated from the n-wells, which stay within 0.84 V of each
other, both stayed off and the well charged through their source
junctions. At 10 um the first edge drives 2.3 uA, not 113 uA,
through those junctions at ss. Their own n-well is the deep
n-well's ring.} 2500 290 0 0 0.2 0.2 {}
