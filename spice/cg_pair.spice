* CG input pair with degenerated sinks
.subckt cg_pair inp inn dp dn vbcg vbsink vss

* COMMON-GATE DEVICES
* 90 um at 1.9 mA keeps Rin within 20% of 100 ohm from ff_cold to the hot corners
xm1p dp vbcg inp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=16.3 as=16.3 pd=103.26 ps=103.26
xm1n dn vbcg inn vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=16.3 as=16.3 pd=103.26 ps=103.26

* SINKS
* L=0.25 keeps the drain junction on the input small; 266 um at 7 uA/um leaves 0.11 V of Vdsat
xmsp inp vbsink sp vss sky130_fd_pr__nfet_01v8 w=266 l=0.25 nf=26 ad=37.7 as=39.7 pd=267.5 ps=281.6
xmsn inn vbsink sn vss sky130_fd_pr__nfet_01v8 w=266 l=0.25 nf=26 ad=37.7 as=39.7 pd=267.5 ps=281.6
* 19 units of the bias replica, 0.31 V at 1.9 mA, which the level shift pays for
xrsp sp vss vss sky130_fd_pr__res_high_po w=1.41 l=12.2 m=19 mult=19
xrsn sn vss vss sky130_fd_pr__res_high_po w=1.41 l=12.2 m=19 mult=19

.ends cg_pair
