* CG pair input resistance at 100 MHz, diode nodes loaded by the mirror at code 8
.param mode=0
.include $ROOT/spice/mirror.spice
.include $ROOT/spice/bias.spice

* SUPPLY, REFERENCE AND TRIM CODE 8
vdd vdd 0 {vdd}
iref vdd iref 100u
vtrim3 trimdrv3 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trimdrv3 trim3 1k

* SOURCE
vsig sigp sign dc 0 ac 1
rsp sigp boardp 50
rsn sign boardn 50
ccp boardp inp 1n
ccn boardn inn 1n
rsigdc sign 0 1g

* BLOCKS
xdut inp inn dp dn vbcg vbsink 0 cg_pair
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xmir dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd 0 mirror
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

* CM LOOP
* the mirror outputs sit at the diode-node voltage, where the loop holds them
eoutn outn 0 dp 0 1
eoutp outp 0 dn 0 1

.control
ac lin 1 100meg 100meg
let zin = v(boardp,boardn) / (-i(vsig))
let rin_ohm = real(zin)
print rin_ohm
.endc
.end
