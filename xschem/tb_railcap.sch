v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_railcap.sch   stacked MIM rail capacitor and mid-plate bleeder
----------------------------------------------------------------} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=port1 lab=vhv}
C {devices/iopin.sym} -400 -520 0 0 {name=port2 lab=mid}
C {devices/iopin.sym} -400 -480 0 0 {name=port3 lab=vss}
T {----------------------------------------
STACKED ARRAYS
----------------------------------------} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 -520 0 0 {name=C1 model=cap_mim_m3_2 W=30 L=30 MF=550 spiceprefix=X}
C {devices/lab_pin.sym} 100 -550 0 0 {name=l1 lab=vhv}
C {devices/lab_pin.sym} 100 -490 0 0 {name=l2 lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -360 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=550 spiceprefix=X}
C {devices/lab_pin.sym} 100 -390 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l4 lab=vss}
T {Two 1 nF layers in series give 500 pF with no more than
half the rail across either plate pair. Each layer is 550
units of 30 um, the largest the kit draws, 1.001 nF at tt.
The cap_mim_m3_2 units sit straight over the cap_mim_m3_1
units, so both layers share one footprint and the met4
plate between them is mid.} 180 -560 0 0 0.2 0.2 {}
T {----------------------------------------
MID-PLATE BLEEDER
----------------------------------------} 700 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -520 0 0 {name=R1 L=20000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -550 0 0 {name=l5 lab=vhv}
C {devices/lab_pin.sym} 800 -490 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -360 0 0 {name=R2 L=20000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l8 lab=mid}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l10 lab=vss}
T {About 20 MOhm a side, 0.15 uA from a 6 V rail. It holds
mid at half the rail against the two layers' leakage and
their mismatch. 0.35 um wide for the least area.} 880 -560 0 0 0.2 0.2 {}
