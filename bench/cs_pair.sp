* CS pair transconductance and gate coupling at 100 MHz, outputs held where the next stage holds them
.param mode=0
.include $ROOT/spice/bias.spice
.param test_level=0

* SUPPLY, REFERENCE AND TEST
vdd vdd 0 {vdd}
iref vdd iref 100u
vtest test 0 {vdd*test_level}

* SOURCE
vsig sigp sign dc 0 ac 1
rsp sigp boardp 50
rsn sign boardn 50
ccp boardp inp 1n
ccn boardn inn 1n
rsigdc sign 0 1g
* the CG sources hold the pins in the macro
rpinp inp 0 1g
rpinn inn 0 1g

* NEXT STAGE
* the mirror and the CM loop hold the outputs near 0.85 V
voutp outp 0 0.85
voutn outn 0 0.85

* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xdut inp inn outp outn vbcs vbcas test gain0 gain1 vdd 0 cs_pair
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

.control
ac lin 1 100meg 100meg
let gm_ms = 1000 * mag((i(voutp) - i(voutn)) / v(inp,inn))
let k_ratio = mag(v(xdut.gp,xdut.gn) / v(inp,inn))
print gm_ms
print k_ratio
alterparam test_level=1
reset
ac lin 1 100meg 100meg
let cs_leak = mag(v(xdut.gp,xdut.gn) / v(inp,inn))
print cs_leak
.endc
.end
