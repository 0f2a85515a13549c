* Load resistance across the outputs, beside the mixer's 200 ohm and 1 pF per side
.param mode=0
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mirror.spice
vdd vdd 0 {vdd}
iin outn outp dc 0 ac 1
rmix outp outn 200
cmixp outp 0 1p
cmixn outn 0 1p

* OUTPUT LEVEL
* The mode switches conduct according to the level at which the outputs sit, which is the
* mirror diode's, from 0.64 V at ss_cold to 0.99 V at ff_hot. The outputs follow the diode node
* of a mirror that carries the CG current.
iref vdd iref 100u
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias
icgp dp 0 1.86m
icgn dn 0 1.86m
vcopy copy 0 {vdd/2}
xmir dp dn copy copy 0 0 0 0 0 0 vbshift vdd 0 mirror
elevel level 0 dp 0 1
rlevelp level outp 10meg
rleveln level outn 10meg

* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xdut outp outn gain0 gain1 vdd 0 load

.control
op
let output_level_v = v(outp)
print output_level_v
ac lin 1 1meg 10meg
let zout = v(outp,outn)
let rl_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_ohm

alterparam mode=1
reset
ac lin 1 1meg 10meg
let zout = v(outp,outn)
let rl_mode1_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_mode1_ohm

alterparam mode=2
reset
ac lin 1 1meg 10meg
let zout = v(outp,outn)
let rl_mode2_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_mode2_ohm

alterparam mode=3
reset
ac lin 1 1meg 10meg
let zout = v(outp,outn)
let rl_mode3_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_mode3_ohm
.endc
.end
