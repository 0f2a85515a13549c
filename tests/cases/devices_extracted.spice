* cg_pair, extracted
.subckt cg_pair inp inn dp dn vbcg vbsink vss
X0 dp vbcg inp vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 sp vss vss sky130_fd_pr__res_high_po_1p41 l=12.2
X2 inp vbsink sp vss sky130_fd_pr__nfet_01v8 ad=1.48 pd=10.52 as=1.48 ps=10.52 w=10.23 l=0.25
X5 inn vbcg dn vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X17 inp vbcg dp vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
Cw1 dn inn 1.7e-14
.ends
.subckt other dp vbcg inp
X9 dp vbcg inp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends
