* Cascoded CS pair, AC-coupled, with test switches
.subckt cs_pair inp inn outp outn vbcs vbcas test gain0 gain1 vdd vss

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
* 1030 um keeps k gm2 Rs on N = (30 + code)/12 at M2's current density, gm2 near 64 mS at 4.1 mA
xm2p xp gp vss vss sky130_fd_pr__nfet_01v8 w=1030 l=0.15 nf=103 ad=169.9 as=171.2 pd=1064 ps=1073.3
xm2n xn gn vss vss sky130_fd_pr__nfet_01v8 w=1030 l=0.15 nf=103 ad=169.9 as=171.2 pd=1064 ps=1073.3
* cascodes remove the Miller capacitance from the input, 65 fingers of M2's 10 um
xm2cp outn vbcas xp vss sky130_fd_pr__nfet_01v8 w=650 l=0.15 nf=65 ad=107.3 as=108.8 pd=671.5 ps=682.6
xm2cn outp vbcas xn vss sky130_fd_pr__nfet_01v8 w=650 l=0.15 nf=65 ad=107.3 as=108.8 pd=671.5 ps=682.6

.ends cs_pair
