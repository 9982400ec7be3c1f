* Hand-written fingers for the merge tests
.subckt hand a b g vdd vss
* a pair with drain and source swapped, areas distinct on each side
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.5 ps=3.5 w=2 l=0.15
* the same nets and length at another width
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
* the first pair's size with another model, and with another bulk
X4 a g b vss sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X5 a g b vdd sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
* two MiM units in parallel
X6 a b sky130_fd_pr__cap_mim_m3_1 l=3.065 w=3.065
X7 a b sky130_fd_pr__cap_mim_m3_1 l=3.065 w=3.065
C0 a b 1.25f
C1 g vss 0.5f $ **FLOATING
.ends
