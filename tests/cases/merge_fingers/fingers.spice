* fingers.spice   three fingers, one swapped, a lone device, a MIM pair and two resistors
.subckt cell a b g vdd vss
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=5 l=0.15
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=3.0 pd=8.0 as=1.0 ps=4.0 w=5 l=0.15
X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4.0 as=4.0 ps=10.0 w=5 l=0.15
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.5 ps=3.0 w=1 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 a b vss sky130_fd_pr__res_high_po w=1.41 l=665
X7 b vss vss sky130_fd_pr__res_high_po_1p41 l=665
C0 a vss 1.5f
.ends
