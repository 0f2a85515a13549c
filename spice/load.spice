* Differential output load
.subckt load outp outn gain0 gain1 vdd vss

* 2.2 kohm across the outputs, carries no DC
xrl outp outn vss sky130_fd_pr__res_high_po w=1.41 l=8.5 m=1

* MODE DECODE
* m0 high in mode 0, m2 high in modes 2 and 3
xd0pa d0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0pb m0 gain1 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0na m0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0nb m0 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p m0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n m0b m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p m2b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n m2b gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p m2 m2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3n m2 m2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH A, 3 KOHM IN MODES 1 TO 3
* The switch sits at the branch's middle, where the differential signal has no swing and no
* DC flows. The outputs sit at 0.64 V at ss_cold and 0.99 V at ff_hot, where a pfet and an
* nfet alone each lose their drive, so the switch is a transmission gate. The gates are a
* quarter of the width that kept them under 4% of their branch, because their off capacitance
* cost mode 0 about 0.6 dB of gain at 862 MHz. The halves are sized with the switch in the branch,
* which is up to 6% of branch A and 20% of branch B, both at ff_hot.
xra1 outp ra1 vss sky130_fd_pr__res_high_po w=1.41 l=5.1 m=1
xsan ra1 m0b ra2 vss sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=8 ad=11.02 as=13.775 pd=80.64 ps=100.8 m=1
xsap ra1 m0 ra2 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=63.48 ps=63.48 m=1
xra2 ra2 outn vss sky130_fd_pr__res_high_po w=1.41 l=5.1 m=1

* BRANCH B, 1.7 KOHM IN MODES 2 AND 3
xrb1 outp rb1 vss sky130_fd_pr__res_high_po w=1.41 l=1.9 m=1
xsbn rb1 m2 rb2 vss sky130_fd_pr__nfet_01v8 w=38 l=0.15 nf=4 ad=5.51 as=8.265 pd=40.32 ps=60.48 m=1
xsbp rb1 m2b rb2 vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=38.32 ps=38.32 m=1
xrb2 rb2 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.9 m=1

.ends load
