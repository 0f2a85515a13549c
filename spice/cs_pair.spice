* Cascoded CS pair, AC-coupled, with test switches
.subckt cs_pair inp inn outp outn vbcs vbcas test vss

* COUPLING
* 40 pF in 32 drawn units raises k to 0.95, bottom plate on the CS gate side
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32 mult=32
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32 mult=32

* GATE BIAS
* 11.5 kohm against 40 pF puts the high-pass corner near 350 kHz and lets the gates settle in
* about 5 us after power-up
xrgp gp vbcs vss sky130_fd_pr__res_high_po w=0.35 l=11.5 m=1
xrgn gn vbcs vss sky130_fd_pr__res_high_po w=0.35 l=11.5 m=1

* TEST SWITCHES
* 400 um holds the pin capacitance, at the cost of cs_leak near 0.13 with 40 pF
xswp gp test vbcs vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=66 as=67.9 pd=413.2 ps=426.9
xswn gn test vbcs vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=66 as=67.9 pd=413.2 ps=426.9

* COMMON-SOURCE DEVICES
* 950 um from the pin budget of 2.4 pF per side, gm2 near 60 mS at 3.8 mA
xm2p xp gp vss vss sky130_fd_pr__nfet_01v8 w=950 l=0.15 nf=95 ad=156.7 as=157.9 pd=981.4 ps=989.9
xm2n xn gn vss vss sky130_fd_pr__nfet_01v8 w=950 l=0.15 nf=95 ad=156.7 as=157.9 pd=981.4 ps=989.9
* cascodes remove the Miller capacitance from the input
xm2cp outn vbcas xp vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=99 as=100.45 pd=619.8 ps=630.09
xm2cn outp vbcas xn vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=99 as=100.45 pd=619.8 ps=630.09

.ends cs_pair
