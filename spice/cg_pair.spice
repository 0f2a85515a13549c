* CG input pair with degenerated sinks
.subckt cg_pair inp inn dp dn vbcg vbsink vss

* COMMON-GATE DEVICES
* gm+gmb near 20 mS at 1.9 mA sets the 50 ohm half-circuit input
xm1p dp vbcg inp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm1n dn vbcg inn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* SINKS
* L=0.25 keeps the drain junction on the input small; 5 uA/um leaves 0.1 V of Vdsat
xmsp inp vbsink sp vss sky130_fd_pr__nfet_01v8 w=380 l=0.25 nf=38 ad=55.1 as=58 pd=391 ps=411.6
xmsn inn vbsink sn vss sky130_fd_pr__nfet_01v8 w=380 l=0.25 nf=38 ad=55.1 as=58 pd=391 ps=411.6
* 19 units of the bias replica, 0.25 V at 1.9 mA
xrsp sp vss vss sky130_fd_pr__res_high_po w=1.41 l=9.8 m=19 mult=19
xrsn sn vss vss sky130_fd_pr__res_high_po w=1.41 l=9.8 m=19 mult=19

.ends cg_pair
