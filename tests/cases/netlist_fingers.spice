* pair, extracted
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X3 a vss vss sky130_fd_pr__res_high_po_1p41 l=12.2
X4 a vss vss sky130_fd_pr__res_high_po_1p41 l=12.2
X5 a vss vss sky130_fd_pr__res_high_po_1p41 l=9.8
Cw0 a b 1.5e-15
.ends pair
