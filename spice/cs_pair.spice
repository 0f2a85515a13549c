* Cascoded CS pair, AC-coupled, with test switches and gain modes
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

* CASCODE SEGMENTS
* Four equal segments a side, each an output device and a dump device on M2's drain, one of the
* two on at a time, so M2 sees the same cascode in every mode. 16 fingers of M2's 10 um a segment
* give 640 um on conduction, 1.5% under the former 650 um, and an even count keeps a cascode-node
* strip at each segment's ends so that the segments share one diffusion with M2.
* Segments 3 and 4 always switch together and are one instance of two units.
xo1p outn cas_out1 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xd1p dump cas_dump1 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xo2p outn cas_out2 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xd2p dump cas_dump2 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xo3p outn cas_out3 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3 m=2 mult=2
xd3p dump cas_dump3 xp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3 m=2 mult=2
xo1n outp cas_out1 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xd1n dump cas_dump1 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xo2n outp cas_out2 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xd2n dump cas_dump2 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3
xo3n outp cas_out3 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3 m=2 mult=2
xd3n dump cas_dump3 xn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=26.4 pd=165.3 ps=165.3 m=2 mult=2

* DUMP DIODE
* One node for both halves, where the differential current cancels. It must sit near the outputs
* so that both devices of a segment see about the same Vds. It floats up to about vdd - |Vtp| in
* mode 0, where it carries no current.
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=99 as=101.9 pd=639.6 ps=660.8

* MODE DECODE
* gain1_b is high in modes 0 and 1, mode0 only in mode 0
xi1p gain1_b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n gain1_b gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr0p nor0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1p mode0 gain1 nor0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr0n mode0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1n mode0 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0p mode0_b mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n mode0_b mode0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE DRIVERS
* Each gate is an inverter output between vbcas and vss, its input high to turn the segment off.
* A gate serves the same segment of both halves, so the differential signal cancels on it and
* the drivers need not hold it at RF. Segment 1's inputs are tied until a bypass mode takes them.
xg1op cas_out1 vss vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1on cas_out1 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1dp cas_dump1 vdd vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1dn cas_dump1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2op cas_out2 gain1 vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2on cas_out2 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2dp cas_dump2 gain1_b vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2dn cas_dump2 gain1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3op cas_out3 mode0_b vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3on cas_out3 mode0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3dp cas_dump3 mode0 vbcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3dn cas_dump3 mode0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cs_pair
