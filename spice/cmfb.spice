* Output common-mode loop, DDA sensing outputs against the diode nodes
.subckt cmfb outp outn dp dn vcmfb vcmgate vbtail gain0 gain1 vdd vss

* INPUT PAIRS
* each pair sits in its own well tied to its tail, which saves the body effect where the tail has little headroom
* Each tail is eight equal units, all on in mode 0, three in mode 1 and one in modes 2 and 3.
* The pairs run in weak inversion, so the loop's unity-gain frequency follows the tail current
* down where the outputs' CM resistance rises. Units are switched at the gate, because a series
* switch would take the tail's 0.12 V of headroom at ff_cold.
xmta0 ta vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=1 mult=1
xmta1 ta g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=2 mult=2
xmta2 ta g5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=5 mult=5
xma1 ya outp ta ta sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xma2 vcmfb dp ta ta sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmtb0 tb vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=1 mult=1
xmtb1 tb g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=2 mult=2
xmtb2 tb g5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.27 as=1.27 pd=9.33 ps=9.33 m=5 mult=5
xmb1 ya outn tb tb sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmb2 vcmfb dn tb tb sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* TAIL GATES
* A unit that is on has its gate on vbtail through an nfet, and one that is off has it pulled to
* vdd. vbtail sits at 0.48 to 0.71 V, where a pfet pass device would not conduct at ss_cold.
xd0pa d0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0pb m0 gain1 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0na m0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0nb m0 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p m2b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n m2b gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5n g5 m0 vbtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5p g5 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n g2 m2b vbtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p g2 m2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD MIRROR
* vcmfb rises when the output common mode rises above the diode level
xml1 ya ya vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml2 vcmfb ya vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3.6 pF sets the dominant pole on vcmfb, 55 deg of margin at ss_cold on the extracted core
xccomp vcmfb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* SINKS
* the top level ties vcmgate to vcmfb, and the stability bench breaks the loop there
* 100 ohm degeneration keeps the sink noise small and M5 out of triode at ss_cold, code 15
* l=0.51 is the shortest res_high_po that the kit's generator draws clean of Magic's 0.35 um
* body width rule, since its contacts reach 0.08 um into the body; it adds 0.6 ohm to 0.5 um
xm5p outp vcmgate s5p vss sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xm5n outn vcmgate s5n vss sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xr5p s5p vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=1 mult=1
xr5n s5n vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=1 mult=1

.ends cmfb
