X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4.0 w=5 l=0.15
