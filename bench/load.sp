* Load resistance across the outputs, beside the mixer's 200 ohm and 1 pF per side
.param mode=0
vdd vdd 0 {vdd}
iin outn outp dc 0 ac 1
rmix outp outn 200
cmixp outp 0 1p
cmixn outn 0 1p
rcm outn 0 1g
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xdut outp outn gain0 gain1 vdd 0 load

.control
ac lin 1 1meg 1meg
let zout = v(outp,outn)
let rl_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_ohm
.endc
.end
