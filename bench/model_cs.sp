* CS pair with its outputs held where the mirror and the CM loop hold them: k, k*gm2, the pin
.param mode=0
* and output admittances, the curvature of the CS path, and the noise at the outputs
.param cshort=1f vout=0.85

* SUPPLY, REFERENCE AND TEST
vdd vdd 0 {vdd}
iref vdd iref 100u
vtest test 0 0

* SOURCE
* cshort = 1u shorts the pins at RF, as the 25 ohm of source and CG input nearly do
vsig sigp sign dc 0 ac 1
rsp sigp boardp 50 noisy=0
rsn sign boardn 50 noisy=0
ccp boardp pinp 1n
ccn boardn pinn 1n
rsigdc sign 0 1g noisy=0
vpinp pinp inp 0
vpinn pinn inn 0
cshp inp 0 {cshort}
cshn inn 0 {cshort}
* the CG sources hold the pins in the macro
rpinp inp 0 1g noisy=0
rpinn inn 0 1g noisy=0

* BLOCKS
* vgate moves both CS gates at DC through their bias resistors
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xcs inp inn outp outn vbcsg vbcas test gain0 gain1 vdd 0 cs_pair
vgate vbcsg vbcs dc 0
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

* NEXT STAGE
* outputs held at the diode-node voltage of the CG bench; the p side drives outn
voutn outn 0 dc {vout} ac 0
voutp outp 0 dc {vout} ac 0

* CURRENT PROBES FOR .NOISE
houtn noutn 0 voutn 1
houtp noutp 0 voutp 1

.control
* CS TRANSCONDUCTANCE FROM THE PIN
* the CS drain current leaves the held output
op
let gate_p = v(xcs.gp)
let gate_n = v(xcs.gn)
echo gate_p_v = $&gate_p
echo gate_n_v = $&gate_n
ac lin 1 100meg 100meg
let k_p = real(v(xcs.gp)/v(inp))
let k_n = real(v(xcs.gn)/v(inn))
let kgm2_p = real(-i(voutn)/v(inp))
let kgm2_n = real(-i(voutp)/v(inn))
echo k_p = $&k_p
echo k_n = $&k_n
echo kgm2_p = $&kgm2_p
echo kgm2_n = $&kgm2_n
ac lin 1 500meg 500meg
let kgm2_500_p = real(-i(voutn)/v(inp))
let kgm2_500_n = real(-i(voutp)/v(inn))
let kgm2_500_im_p = imag(-i(voutn)/v(inp))
let kgm2_500_im_n = imag(-i(voutp)/v(inn))
echo kgm2_500_p = $&kgm2_500_p
echo kgm2_500_n = $&kgm2_500_n
echo kgm2_500_im_p = $&kgm2_500_im_p
echo kgm2_500_im_n = $&kgm2_500_im_n

* PIN ADMITTANCE THROUGH THE COUPLING CAPACITORS
let gin_p = real(i(vpinp)/v(inp))
let gin_n = real(i(vpinn)/v(inn))
let cin_p = imag(i(vpinp)/v(inp))/(2*pi*500e6)
let cin_n = imag(i(vpinn)/v(inn))/(2*pi*500e6)
echo gin_p = $&gin_p
echo gin_n = $&gin_n
echo cin_p = $&cin_p
echo cin_n = $&cin_n

* OUTPUT ADMITTANCE
* driven in opposite phase, as the LNA drives them, so that the source holds the pins
alter vsig acmag=0
alter voutn acmag=1
alter voutp acmag=1
alter voutp acphase=180
ac lin 1 500meg 500meg
let go_p = real(-i(voutn)/v(outn))
let go_n = real(-i(voutp)/v(outp))
let co_p = imag(-i(voutn)/v(outn))/(2*pi*500e6)
let co_n = imag(-i(voutp)/v(outp))/(2*pi*500e6)
echo go_p = $&go_p
echo go_n = $&go_n
echo co_p = $&co_p
echo co_n = $&co_n
alter vsig acmag=1
alter voutn acmag=0
alter voutp acmag=0
alter voutp acphase=0

* CURVATURE OF THE CS PATH
* the gates move together at DC; each side's drain current follows its own gate
dc vgate -30m 30m 2.5m
wrdata cs_curve.txt v(xcs.gp) i(voutn) v(xcs.gn) i(voutp)

* NOISE AT THE OUTPUTS, PINS SHORTED
alterparam cshort=1u
reset
noise v(noutn,noutp) vsig lin 1 20meg 20meg 1
print all > cs_20meg.txt
noise v(noutn,noutp) vsig lin 1 200meg 200meg 1
print all > cs_200meg.txt
.endc
