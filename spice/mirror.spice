* PMOS diode-and-mirror array with gain modes, N = (30 + code)/12 in mode 0
.subckt mirror dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd vss

* MODE DECODE
* a unit switch conducts when its gate is low, and each mode moves the trim code one bit down
* the pins are static, so every decode device is of minimum length, 2 um wide for a pfet and 1 um for an nfet
* mode 3 decodes as mode 2 until the bypass exists
xgi0p gain0b gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgi0n gain0b gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgi1p gain1b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgi1n gain1b gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mode0 = nor(gain0, gain1), mode1 = nor(gain0b, gain1), mode2 = gain1 buffered, mode12 = not mode0
xm0pa m0x gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0pb mode0 gain1 m0x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0na mode0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0nb mode0 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1pa m1x gain0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1pb mode1 gain1 m1x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1na mode1 gain0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1nb mode1 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p mode2 gain1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n mode2 gain1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12p mode12 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12n mode12 mode0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b0 = aoi222(mode0 trim0, mode1 trim1, mode2 trim2)
xb0p0a b0u0 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0p0b b0u0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0p1a b0u1 mode1 b0u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0p1b b0u1 trim1 b0u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0p2a b0 mode2 b0u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0p2b b0 trim2 b0u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0n0a b0 mode0 b0d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n0b b0d0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n1a b0 mode1 b0d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n1b b0d1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n2a b0 mode2 b0d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n2b b0d2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b1 = aoi222(mode0 trim1, mode1 trim2, mode2 trim3)
xb1p0a b1u0 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p0b b1u0 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p1a b1u1 mode1 b1u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p1b b1u1 trim2 b1u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p2a b1 mode2 b1u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p2b b1 trim3 b1u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n0a b1 mode0 b1d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n0b b1d0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1a b1 mode1 b1d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1b b1d1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2a b1 mode2 b1d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2b b1d2 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b2 = aoi22(mode0 trim2, mode1 trim3)
xb2p0a b2u0 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p0b b2u0 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p1a b2 mode1 b2u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p1b b2 trim3 b2u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n0a b2 mode0 b2d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n0b b2d0 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1a b2 mode1 b2d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1b b2d1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b3 = nand(mode0, trim3)
xb3pa b3 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3pb b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3na b3 mode0 b3d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3nb b3d trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SIDE, CG DRAIN dp TO OUTPUT outn
* unit: switch from vdd, 550 ohm, then w=10 l=0.15 at 158 uA and about 0.4 V of overdrive
* 12 diode units against 30 fixed and 15 trimmed set N = (30 + code)/12, matched to the wider M2
* high overdrive and degeneration take the headroom that the mirror noise needs
* each switch is in the source so it sees the whole supply as Vsg, and its 50 mV adds to the degeneration
* the fixed units are groups of 15, 8 and 7, all on in mode 0, the 15 alone in mode 1 and the 8 alone in mode 2
xsdp adp vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xrdp adp rdp vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=12 mult=12
xmdp dp gp rdp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xsf15p af15p mode2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=15 mult=15
xrf15p af15p rf15p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=15 mult=15
xmf15p outn gp rf15p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=15 mult=15
xsf8p af8p mode1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xrf8p af8p rf8p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=8 mult=8
xmf8p outn gp rf8p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xsf7p af7p mode12 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=7 mult=7
xrf7p af7p rf7p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=7 mult=7
xmf7p outn gp rf7p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=7 mult=7
xsu0p au0p b0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=1 mult=1
xru0p au0p ru0p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=1 mult=1
xmu0p outn gp ru0p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=1 mult=1
xsu1p au1p b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=2 mult=2
xru1p au1p ru1p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=2 mult=2
xmu1p outn gp ru1p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=2 mult=2
xsu2p au2p b2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=4 mult=4
xru2p au2p ru2p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=4 mult=4
xmu2p outn gp ru2p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=4 mult=4
xsu3p au3p b3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xru3p au3p ru3p vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=8 mult=8
xmu3p outn gp ru3p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8

* N SIDE, CG DRAIN dn TO OUTPUT outp
xsdn adn vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xrdn adn rdn vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=12 mult=12
xmdn dn gn rdn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xsf15n af15n mode2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=15 mult=15
xrf15n af15n rf15n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=15 mult=15
xmf15n outp gn rf15n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=15 mult=15
xsf8n af8n mode1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xrf8n af8n rf8n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=8 mult=8
xmf8n outp gn rf8n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xsf7n af7n mode12 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=7 mult=7
xrf7n af7n rf7n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=7 mult=7
xmf7n outp gn rf7n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=7 mult=7
xsu0n au0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=1 mult=1
xru0n au0n ru0n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=1 mult=1
xmu0n outp gn ru0n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=1 mult=1
xsu1n au1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=2 mult=2
xru1n au1n ru1n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=2 mult=2
xmu1n outp gn ru1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=2 mult=2
xsu2n au2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=4 mult=4
xru2n au2n ru2n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=4 mult=4
xmu2n outp gn ru2n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=4 mult=4
xsu3n au3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8
xru3n au3n ru3n vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=8 mult=8
xmu3n outp gn ru3n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=8 mult=8

* LEVEL SHIFT
* the gate lines sit Ishift Rsh below the diode nodes, which hands that voltage to the CG stack
* 14 kohm at 20 uA gives 0.28 V at tt, 0.33 V at ss_hot with high resistors and 0.26 V at ff_hot
* the 20 mV above a 13 kohm shift hands the Vsg that the diode units add at 158 uA back to the CG device
xshp dp gp vss sky130_fd_pr__res_high_po w=0.69 l=30.2 m=1
xshn dn gn vss sky130_fd_pr__res_high_po w=0.69 l=30.2 m=1
* Cb ties each gate line to its diode node at RF, 1.2 MHz with Rsh and 10 times the gate line
xcbp gp dp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25 m=8 mult=8
xcbn gn dn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25 m=8 mult=8
* 1/5 of the shift replica in bias, 0.1 V of degeneration keeps the sink's compliance low
xmshp gp vbshift rsp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshn gn vbshift rsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrshp rsp vss vss sky130_fd_pr__res_high_po w=0.35 l=5.5 m=1
xrshn rsn vss vss sky130_fd_pr__res_high_po w=0.35 l=5.5 m=1

.ends mirror
