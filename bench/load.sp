* Load resistance across the outputs, beside the mixer's 200 ohm and 1 pF per side
vdd vdd 0 {vdd}
iin outn outp dc 0 ac 1
rmix outp outn 200
cmixp outp 0 1p
cmixn outn 0 1p
rcm outn 0 1g
xdut outp outn 0 load

.control
ac lin 1 1meg 1meg
let zout = v(outp,outn)
let rl_ohm = 1 / (1 / real(zout) - 1 / 200)
print rl_ohm
.endc
.end
