* Bias from the 100 uA reference
.subckt bias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd vss

* REFERENCE, SINK REPLICA
* the sink replica is 1/19 of a sink, on one of its 12.2 um degeneration units
* the CG replica on top holds the sink replica at the CG source voltage, as in cg_pair
xmrc iref vbcg rb vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.15 ad=1.525 as=1.525 pd=11.1 ps=11.1
* start-up path: the reference has no other way to ground until vbcg is up. This pfet conducts
* while vbcg is low and is off once vbcg stands about 0.2 V above iref.
xmst rb vbcg iref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmref rb iref rr vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrref rr vss vss sky130_fd_pr__res_high_po w=1.41 l=12.2 m=1

* sink gates see the reference through a 3 MHz low-pass
xrfs iref vbsink vss sky130_fd_pr__res_high_po w=0.35 l=10 m=1
* a MIM unit is at most 30 um a side, so 50 um square is drawn as four 24.9 um units of equal capacitance
xcfs vbsink vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=4 mult=4

* PMOS REFERENCE, ALSO THE DDA TAIL GATE
* its degeneration must equal the sink replica's, or every PMOS copy carries more than iref
* L=0.5 for output resistance, since the copies sit between 0.6 and 1.1 V of Vsd
xmn2 vbtail iref rn2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrn2 rn2 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.2 m=1
xmpd vbtail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32

* SHIFT SINK GATE
* replica of the mirror's shift sinks at five times their current, 1 kohm for 0.1 V of degeneration
xmpsh vbshift vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmshd vbshift vbshift shr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsh shr vss vss sky130_fd_pr__res_high_po w=1.41 l=4.4 m=1
xcsh vbshift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* CG GATE
* CG replica at the CG current density above 4.5 kohm, so the CG source sits near 0.46 V and the sink keeps 0.15 V
xmpcg vbcg vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xm1d vbcg vbcg cgr vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.15 ad=1.525 as=1.525 pd=11.1 ps=11.1
xrcg cgr vss vss sky130_fd_pr__res_high_po w=1.41 l=19.3 m=1
* The two halves' signal currents cancel on vbcg, which holds only the CG gates' common mode.
* Four units keep the CM loop's margin, and two lose 1.7 deg of it at ss_cold.
xccg vbcg vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 m=4 mult=4

* CS GATE
* M2 replica at 27.3/1030 under its own cascode replica, which puts I2 near 4.1 mA with the
* excess at code 0 above 10% of I2
xmpcs vbcs vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xm2cr vbcs vbcas csr vss sky130_fd_pr__nfet_01v8 w=15.79 l=0.15 nf=2 ad=2.29 as=4.579 pd=16.37 ps=32.74
xm2r csr vbcs vss vss sky130_fd_pr__nfet_01v8 w=27.3 l=0.15 nf=3 ad=5.92 as=5.92 pd=41.97 ps=41.97
* vbcs reaches the CS gates through Rg, so two units move the CM loop's margin by under 0.1 deg
xccs vbcs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 m=2 mult=2

* CASCODE GATE
* cascode replica above 2.5 kohm puts the M2 drain near 0.25 V
xmpca vbcas vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmcd vbcas vbcas car vss sky130_fd_pr__nfet_01v8 w=15.79 l=0.15 nf=2 ad=2.29 as=4.579 pd=16.37 ps=32.74
xrca car vss vss sky130_fd_pr__res_high_po w=1.41 l=9.8 m=1
* The cascode gates' common-mode current returns through vbcas near the CM loop's unity gain.
* Four units keep the loop's margin, and two lose 2.7 deg of it at ff_hot.
xcca vbcas vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 m=4 mult=4

.ends bias
