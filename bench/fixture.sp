* Codina board fixture
* 100 ohm differential source behind 1 nF board coupling, 200 ohm and 1 pF per side load

* SUPPLY, REFERENCE AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 100u
vtrim0 trimdrv0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trimdrv1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trimdrv2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trimdrv3 0 {vdd*floor(code/8)}
vtest testdrv 0 {vdd*test}
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rtrim0 trimdrv0 trim0 1k
rtrim1 trimdrv1 trim1 1k
rtrim2 trimdrv2 trim2 1k
rtrim3 trimdrv3 trim3 1k
rtest testdrv test 1k
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

* SOURCE
vsig sigp sign dc 0 ac 1
* noiseless, the 290 K source noise is added where the noise figure is computed
rsp sigp boardp 50 noisy=0
rsn sign boardn 50 noisy=0
ccp boardp inp 1n
ccn boardn inn 1n
rsigdc sign 0 1g noisy=0

* LOAD
rload outp outn 200 noisy=0
cloadp outp 0 1p
cloadn outn 0 1p

xlna inp inn outp outn vdd 0 iref trim0 trim1 trim2 trim3 test gain0 gain1 codina_lna
