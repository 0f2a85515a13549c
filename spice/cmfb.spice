* Output common-mode loop, DDA sensing outputs against the diode nodes
.subckt cmfb outp outn dp dn vcmfb vcmgate vbtail gain0 gain1 vdd vss

* INPUT PAIRS
* each pair sits in its own well tied to its tail, which saves the body effect where the tail has little headroom
xmta ta vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xma1 ya outp ta ta sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xma2 vcmfb dp ta ta sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmtb tb vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmb1 ya outn tb tb sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmb2 vcmfb dn tb tb sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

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
