* four parallel fingers, one drawn the other way round, and a shorted dummy
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.3 ps=2.3 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=9.5 ps=80.1 w=2 l=0.5
X5 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1 l=0.15
X6 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1 l=0.15
X7 a vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X8 a b vss sky130_fd_pr__res_high_po_0p35 l=7.5
Cw0 a b 7.2e-15
Cw1 a vss 1.5e-15
.ends pair
