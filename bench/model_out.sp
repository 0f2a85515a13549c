* Load and CM loop at the outputs, held at the diode-node voltage of the CG bench: RL and the
.param mode=0
* admittance that the load and the CM sinks add to each output
.param vout=0.85

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* BLOCKS
* the DDA's diode inputs sit at the outputs' level, so its output settles where its load mirror
* balances, near where the loop holds it in the LNA
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xload outp outn gain0 gain1 vdd 0 load
xcm cmp cmn vdiode vdiode vcmfb vcmfb vbtail gain0 gain1 vdd 0 cmfb
vdiode vdiode 0 {vout}
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

* CURRENT PROBES FOR .NOISE
houtp noutp 0 voutp 1
houtn noutn 0 voutn 1
hcmp ncmp 0 vcmp 1
hcmn ncmn 0 vcmn 1

* DRIVE
* differential, as the LNA drives them
voutp outp 0 dc {vout} ac 0.5
voutn outn 0 dc {vout} ac -0.5
vcmp cmp 0 dc {vout} ac 0.5
vcmn cmn 0 dc {vout} ac -0.5

.control
op
let excess_p = i(vcmp)
echo cm_sink_a = $&excess_p
* RL FROM THE DIFFERENTIAL CURRENT AT 1 MHZ, AND THE LOAD'S CAPACITANCE AT 500 MHZ
ac lin 1 1meg 1meg
let rl = real(1/(-i(voutp)))
echo rl_ohm = $&rl
* the load's mode branches; the CM sinks carry no differential current
foreach mode 1 2
  alterparam mode=$mode
  reset
  ac lin 1 1meg 1meg
  let rl_mode = real(1/(-i(voutp)))
  echo rl_mode{$mode}_ohm = $&rl_mode
end
alterparam mode=0
reset
ac lin 1 500meg 500meg
* the differential drive leaves each side's capacitance to the substrate in its own current
let cl = imag(-i(voutp)/v(outp))/(2*pi*500e6)
echo cl_side = $&cl
let gcm_p = real(-i(vcmp)/v(cmp))
let gcm_n = real(-i(vcmn)/v(cmn))
let ccm_p = imag(-i(vcmp)/v(cmp))/(2*pi*500e6)
let ccm_n = imag(-i(vcmn)/v(cmn))/(2*pi*500e6)
echo gcm_p = $&gcm_p
echo gcm_n = $&gcm_n
echo ccm_p = $&ccm_p
echo ccm_n = $&ccm_n

* NOISE AT THE HELD OUTPUTS
noise v(ncmp,ncmn) vcmp lin 1 20meg 20meg 1
print all > cm_20meg.txt
noise v(ncmp,ncmn) vcmp lin 1 200meg 200meg 1
print all > cm_200meg.txt
.endc
