* amp, extracted by Magic, parallel units joined
.subckt amp in out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=2 ps=2
C0 in out 0.5f
C1 out vss 1f
C2 in net_7 0.125f
.ends
