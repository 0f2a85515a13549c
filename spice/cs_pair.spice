* Cascoded CS pair, AC-coupled, with test switches
.subckt cs_pair inp inn outp outn vbcs vbcas test vss

* COUPLING
* 20 pF keeps k near 0.9 and lets a 600 um switch reach Ron < 0.05/(w Cc) at 100 MHz
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=1
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=1
* bottom plate of Cc, about 0.02 fF/um2 to substrate
cbpp gp vss 0.2p
cbpn gn vss 0.2p

* GATE BIAS
* 23 kohm against 20 pF puts the high-pass corner near 340 kHz
xrgp gp vbcs vss sky130_fd_pr__res_high_po w=0.35 l=23 m=1
xrgn gn vbcs vss sky130_fd_pr__res_high_po w=0.35 l=23 m=1

* TEST SWITCHES
xswp gp test vbcs vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xswn gn test vbcs vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* COMMON-SOURCE DEVICES
* gm2 near 62 mS at 3.8 mA, gm/I about 16
xm2p xp gp vss vss sky130_fd_pr__nfet_01v8 w=1150 l=0.15 nf=115 ad=168.2 as=168.2 pd=1194 ps=1194
xm2n xn gn vss vss sky130_fd_pr__nfet_01v8 w=1150 l=0.15 nf=115 ad=168.2 as=168.2 pd=1194 ps=1194
* cascodes remove the Miller capacitance from the input
xm2cp outn vbcas xp vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xm2cn outp vbcas xn vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638

.ends cs_pair
