* PMOS diode-and-mirror array, 4-bit trim of N = (30 + code)/12
.subckt mirror dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd vss

* TRIM INVERTERS
* a switch conducts when its gate is low, so each bit drives it through an inverter
xi0p b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SIDE, CG DRAIN dp TO OUTPUT outn
* unit: switch from vdd, 550 ohm, then w=10 l=0.15 at 158 uA and about 0.4 V of overdrive
* 12 diode units against 30 fixed and 15 trimmed set N = (30 + code)/12, matched to the wider M2
* high overdrive and degeneration take the headroom that the mirror noise needs
* each switch is in the source so it sees the whole supply as Vsg, and its 50 mV adds to the degeneration
xsdp adp vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xrdp adp rdp vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=12 mult=12
xmdp dp gp rdp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=12 mult=12
xsfp afp vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=30 mult=30
xrfp afp rfp vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=30 mult=30
xmfp outn gp rfp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=30 mult=30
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
xsfn afn vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=30 mult=30
xrfn afn rfn vdd sky130_fd_pr__res_high_po w=2.85 l=3.6 m=30 mult=30
xmfn outp gn rfn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 m=30 mult=30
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
