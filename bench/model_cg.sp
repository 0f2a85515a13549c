* CG pair into the mirror, its next stage: gm1, Rin, N(code), the diode-node pole, the
.param mode=0
* curvature of the CG path, and the noise of the CG devices, the sinks and the mirror
.param code=8 rs_side=50 cshort=1f follow=1 held_p=0 held_n=0

* SUPPLY, REFERENCE AND TRIM CODE
vdd vdd 0 {vdd}
iref vdd iref 100u
vtrim0 trimdrv0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trimdrv1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trimdrv2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trimdrv3 0 {vdd*floor(code/8)}
rtrim0 trimdrv0 trim0 1k
rtrim1 trimdrv1 trim1 1k
rtrim2 trimdrv2 trim2 1k
rtrim3 trimdrv3 trim3 1k

* SOURCE
* rs_side = 1e9 leaves the pins open, cshort = 1u shorts them at RF
vsig sigp sign dc 0 ac 1
rsp sigp boardp {rs_side} noisy=0
rsn sign boardn {rs_side} noisy=0
ccp boardp pinp 1n
ccn boardn pinn 1n
rsigdc sign 0 1g noisy=0
vpinp pinp inp 0
vpinn pinn inn 0
cshp inp 0 {cshort}
cshn inn 0 {cshort}
* DC current into the pins, swept for the curvature of the CG path
iinjp 0 inp dc 0
iinjn 0 inn dc 0
* AC current into the diode nodes, for the CG devices' output conductance
idrivep 0 dp dc 0 ac 0
idriven 0 dn dc 0 ac 0

* BLOCKS
* vdp and vdn carry the CG drain currents from the diode nodes
xcg inp inn cdp cdn vbcg vbsink 0 cg_pair
vdp dp cdp 0
vdn dn cdn 0
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xmir dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd 0 mirror
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

* NEXT STAGE
* The CM loop holds each output near its diode node; the p side drives outn. The first operating
* point finds that level with follow = 1, and from then on the outputs are held there at RF.
voutn outn heldn dc {held_p} ac 0
voutp outp heldp dc {held_n} ac 0
eheldn heldn 0 dp 0 {follow}
eheldp heldp 0 dn 0 {follow}

* CURRENT PROBES FOR .NOISE
hdp ndp 0 vdp 1
hdn ndn 0 vdn 1
houtn noutn 0 voutn 1
houtp noutp 0 voutp 1

.control
* OPERATING POINT AT CODE 8
op
let pin_p = v(inp)
let pin_n = v(inn)
let diode_p = v(dp)
let diode_n = v(dn)
echo pin_p_v = $&pin_p
echo pin_n_v = $&pin_n
echo diode_p_v = $&diode_p
echo diode_n_v = $&diode_n
set diode_p_v = "$&diode_p"
set diode_n_v = "$&diode_n"
alterparam follow=0
alterparam held_p=$diode_p_v
alterparam held_n=$diode_n_v
reset

* LOW BAND AT CODE 8
* the CG drain current against the pin voltage, and the diode node's conductance
ac lin 1 50meg 50meg
let g1_p = -real(i(vdp)/v(inp))
let g1_n = -real(i(vdn)/v(inn))
let gd_p = -real(i(vdp)/v(dp))
let gd_n = -real(i(vdn)/v(dn))
echo g1_p = $&g1_p
echo g1_n = $&g1_n
echo gd_p = $&gd_p
echo gd_n = $&gd_n

* PIN ADMITTANCE
ac lin 1 100meg 100meg
let gin_p = real(i(vpinp)/v(inp))
let gin_n = real(i(vpinn)/v(inn))
echo gin_p = $&gin_p
echo gin_n = $&gin_n
ac lin 1 500meg 500meg
let cin_p = imag(i(vpinp)/v(inp))/(2*pi*500e6)
let cin_n = imag(i(vpinn)/v(inn))/(2*pi*500e6)
echo cin_p = $&cin_p
echo cin_n = $&cin_n

* DIODE-NODE POLE
* where the CG path's output current falls 3 dB below its value at 50 MHz
ac dec 40 50meg 20g
let path_p = mag(i(voutn)/v(inp))
let path_n = mag(i(voutp)/v(inn))
let level_p = path_p[0]/sqrt(2)
let level_n = path_n[0]/sqrt(2)
meas ac pole_p when path_p=level_p fall=1
meas ac pole_n when path_n=level_n fall=1

* MIRROR RATIO AND OUTPUT ADMITTANCE AT EVERY CODE
* driven in opposite phase, each output makes its diode node answer through the output units' gate-drain
* capacitance
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  ac lin 1 50meg 50meg
  let n_p = real(i(voutn)/i(vdp))
  let n_n = real(i(voutp)/i(vdn))
  echo n_p_$c = $&n_p
  echo n_n_$c = $&n_n
  alter voutn acmag=1
  alter voutp acmag=1
  alter voutp acphase=180
  alter vsig acmag=0
  ac lin 1 500meg 500meg
  let yo_p = -i(voutn)/v(outn)
  let yo_n = -i(voutp)/v(outp)
  let ro_p = v(dp)/v(outn)
  let ro_n = v(dn)/v(outp)
  let yo_p_re = real(yo_p)
  let yo_n_re = real(yo_n)
  let yo_p_im = imag(yo_p)
  let yo_n_im = imag(yo_n)
  let ro_p_re = real(ro_p)
  let ro_n_re = real(ro_n)
  let ro_p_im = imag(ro_p)
  let ro_n_im = imag(ro_n)
  echo yo_p_re_$c = $&yo_p_re
  echo yo_n_re_$c = $&yo_n_re
  echo yo_p_im_$c = $&yo_p_im
  echo yo_n_im_$c = $&yo_n_im
  echo ro_p_re_$c = $&ro_p_re
  echo ro_n_re_$c = $&ro_n_re
  echo ro_p_im_$c = $&ro_p_im
  echo ro_n_im_$c = $&ro_n_im
  alter voutn acmag=0
  alter voutp acmag=0
  alter voutp acphase=0
  alter vsig acmag=1
end

* CURVATURE OF THE CG PATH AT CODE 8
* a DC current into each pin moves its voltage; the mirror's output current follows into the
* held output
alterparam code=8
reset
dc iinjp -600u 600u 50u
wrdata cg_curve_p.txt v(inp) i(voutn)
dc iinjn -600u 600u 50u
wrdata cg_curve_n.txt v(inn) i(voutp)

* CG OUTPUT CONDUCTANCE AT CODE 8
* pins shorted, the diode nodes driven; the diode-node voltage reaches the pins through it
alterparam cshort=1u
reset
alter vsig acmag=0
alter idrivep acmag=1
alter idriven acmag=1
ac lin 1 50meg 50meg
let gds_p = real(i(vdp)/v(dp))
let gds_n = real(i(vdn)/v(dn))
echo gds_p = $&gds_p
echo gds_n = $&gds_n
alter vsig acmag=1
alter idrivep acmag=0
alter idriven acmag=0

* NOISE AT CODE 8
* pins shorted: the CG devices' noise reaches the drains, the sinks' noise the short
noise v(ndp,ndn) vsig lin 1 20meg 20meg 1
print all > cg_short_20meg.txt
noise v(ndp,ndn) vsig lin 1 200meg 200meg 1
print all > cg_short_200meg.txt
* pins open: the sinks' noise reaches the drains
alterparam cshort=1f
alterparam rs_side=1e9
reset
noise v(ndp,ndn) vsig lin 1 20meg 20meg 1
print all > cg_open_20meg.txt
noise v(ndp,ndn) vsig lin 1 200meg 200meg 1
print all > cg_open_200meg.txt
* the mirror's noise at its outputs, pins shorted, at three codes that tell the diode side from
* the fixed and the trimmed output units
alterparam cshort=1u
alterparam rs_side=50
alterparam code=0
reset
noise v(noutn,noutp) vsig lin 1 20meg 20meg 1
print all > mirror_code0_20meg.txt
noise v(noutn,noutp) vsig lin 1 200meg 200meg 1
print all > mirror_code0_200meg.txt
alterparam code=8
reset
noise v(noutn,noutp) vsig lin 1 20meg 20meg 1
print all > mirror_code8_20meg.txt
noise v(noutn,noutp) vsig lin 1 200meg 200meg 1
print all > mirror_code8_200meg.txt
alterparam code=15
reset
noise v(noutn,noutp) vsig lin 1 20meg 20meg 1
print all > mirror_code15_20meg.txt
noise v(noutn,noutp) vsig lin 1 200meg 200meg 1
print all > mirror_code15_200meg.txt
.endc
