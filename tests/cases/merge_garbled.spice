* A finger whose drain area is cut short
.subckt hand a b g vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.5 ps=3.5 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3.1 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
.ends
