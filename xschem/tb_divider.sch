v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tb_divider.sch   rail divider, res_high_po string with graded MIM
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=port1 lab=vhv}
C {devices/opin.sym} -400 -360 0 0 {name=port2 lab=fb}
C {devices/iopin.sym} -400 -320 0 0 {name=port3 lab=vss}
T {----------------------------------------
RESISTOR STRING
----------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -520 0 0 {name=RD1 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -550 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l3 lab=vss}
T {end dummy, all pins on vss} 30 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l4 lab=vhv}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l5 lab=unit1_1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=vss}
T {unit 1, 4 x 150 kOhm. W 1.41 puts 3.5 sigma of ratio mismatch near 0.18% (938 um2 a segment)} 30 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -400 0 0 {name=R2 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l7 lab=unit1_1}
C {devices/lab_pin.sym} 160 -370 0 0 {name=l8 lab=unit1_2}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -400 0 0 {name=R3 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l10 lab=unit1_2}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l11 lab=unit1_3}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -400 0 0 {name=R4 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l13 lab=unit1_3}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l14 lab=tap1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R5 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l16 lab=tap1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l17 lab=unit2_1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l18 lab=vss}
T {unit 2} 30 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -240 0 0 {name=R6 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l19 lab=unit2_1}
C {devices/lab_pin.sym} 160 -210 0 0 {name=l20 lab=unit2_2}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -240 0 0 {name=R7 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l22 lab=unit2_2}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l23 lab=unit2_3}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -240 0 0 {name=R8 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l25 lab=unit2_3}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l26 lab=tap2}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R9 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l28 lab=tap2}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l29 lab=unit3_1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l30 lab=vss}
T {unit 3} 30 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -80 0 0 {name=R10 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -110 0 0 {name=l31 lab=unit3_1}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l32 lab=unit3_2}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -80 0 0 {name=R11 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l34 lab=unit3_2}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l35 lab=unit3_3}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -80 0 0 {name=R12 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l37 lab=unit3_3}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l38 lab=tap3}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R13 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l40 lab=tap3}
C {devices/lab_pin.sym} 0 110 0 0 {name=l41 lab=unit4_1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l42 lab=vss}
T {unit 4} 30 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 80 0 0 {name=R14 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 50 0 0 {name=l43 lab=unit4_1}
C {devices/lab_pin.sym} 160 110 0 0 {name=l44 lab=unit4_2}
C {devices/lab_pin.sym} 140 80 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 80 0 0 {name=R15 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 50 0 0 {name=l46 lab=unit4_2}
C {devices/lab_pin.sym} 320 110 0 0 {name=l47 lab=unit4_3}
C {devices/lab_pin.sym} 300 80 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 80 0 0 {name=R16 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 50 0 0 {name=l49 lab=unit4_3}
C {devices/lab_pin.sym} 480 110 0 0 {name=l50 lab=fb}
C {devices/lab_pin.sym} 460 80 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R17 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l52 lab=fb}
C {devices/lab_pin.sym} 0 270 0 0 {name=l53 lab=unit5_1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l54 lab=vss}
T {unit 5} 30 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 240 0 0 {name=R18 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 210 0 0 {name=l55 lab=unit5_1}
C {devices/lab_pin.sym} 160 270 0 0 {name=l56 lab=unit5_2}
C {devices/lab_pin.sym} 140 240 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=R19 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l58 lab=unit5_2}
C {devices/lab_pin.sym} 320 270 0 0 {name=l59 lab=unit5_3}
C {devices/lab_pin.sym} 300 240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 240 0 0 {name=R20 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 210 0 0 {name=l61 lab=unit5_3}
C {devices/lab_pin.sym} 480 270 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 460 240 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RD2 W=1.41 L=665 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 0 470 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=vss}
T {end dummy, all pins on vss} 30 380 0 0 0.2 0.2 {}
T {----------------------------------------
MIM LADDER
----------------------------------------} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=C1[7:0] model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l67 lab=vhv}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l68 lab=tap1}
T {8.65 pF. Each element is the one below it plus 5 k times the load at its lower tap (k its ratio), so every tap keeps its ratio on a ramp. Loads read from the extracted layout by scripts/grade_ladder.py} 930 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -220 0 0 {name=C2[7:0] model=cap_mim_m3_1 W=20.31 L=20.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l69 lab=tap1}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l70 lab=tap2}
T {6.72 pF} 930 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -40 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l71 lab=tap2}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l72 lab=tap3}
T {5.34 pF} 930 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 140 0 0 {name=C4[7:0] model=cap_mim_m3_1 W=16.46 L=16.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 110 0 0 {name=l73 lab=tap3}
C {devices/lab_pin.sym} 900 170 0 0 {name=l74 lab=fb}
T {4.43 pF} 930 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 320 0 0 {name=C5[7:0] model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 0 {name=l75 lab=fb}
C {devices/lab_pin.sym} 900 350 0 0 {name=l76 lab=vss}
T {4.0 pF, sets the scale. Eight equal instances an element, 1.2 V across each at a 6 V rail} 930 260 0 0 0.2 0.2 {}
