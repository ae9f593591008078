* suffix.spice   two fingers, one perimeter written with a scale suffix
.subckt cell a g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=1.5k as=2.0 ps=4.0 w=36 l=10
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=500 as=2.0 ps=4.0 w=36 l=10
.ends
