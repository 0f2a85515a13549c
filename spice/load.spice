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

* BRANCH A, 1.5 KOHM IN MODES 1 TO 3
* The switch sits at the branch's middle, where the differential signal has no swing and no
* DC flows. The outputs sit at 0.66 V at ss_cold and 1.0 V at ff_hot, where a pfet and an
* nfet alone each lose their drive, so the switch is a transmission gate, 3.4% of the branch
* at worst (ss_hot).
xra1 outp ra1 vss sky130_fd_pr__res_high_po w=1.41 l=2.05 m=1
xsan ra1 m0b ra2 vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=317.4 ps=338.6 m=1
xsap ra1 m0 ra2 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=211.6 ps=232.8 m=1
xra2 ra2 outn vss sky130_fd_pr__res_high_po w=1.41 l=2.05 m=1

* BRANCH B, 3 KOHM IN MODES 2 AND 3
xrb1 outp rb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.31 m=1
xsbn rb1 m2 rb2 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=167.4 ps=178.6 m=1
xsbp rb1 m2b rb2 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=111.6 ps=122.8 m=1
xrb2 rb2 outn vss sky130_fd_pr__res_high_po w=1.41 l=5.31 m=1

.ends load
