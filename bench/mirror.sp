* Mirror ratio at trim code 8 with 1.9 mA into each diode node, outputs held at the diode-node voltage
.param mode=0
.include $ROOT/spice/bias.spice

* SUPPLY, REFERENCE AND TRIM CODE 8
vdd vdd 0 {vdd}
iref vdd iref 100u
vtrim3 trimhigh 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trimhigh trim3 1k

* CG DRAIN CURRENTS
vsensep dp cgp 0
vsensen dn cgn 0
icgp cgp 0 1.9m
icgn cgn 0 1.9m

* NEXT STAGE
* the CM loop holds each output at its diode node; the p side drives outn
vsenseoutn outn heldn 0
vsenseoutp outp heldp 0
eheldn heldn 0 dp 0 1
eheldp heldp 0 dn 0 1

* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xdut dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd 0 mirror
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

.control
op
let ratio_p = i(vsenseoutn) / i(vsensep)
let ratio_n = i(vsenseoutp) / i(vsensen)
* the worse side is the one further from 38/12
let ideal = 38 / 12
let p_worse = abs(ratio_p - ideal) ge abs(ratio_n - ideal)
let ratio = p_worse * ratio_p + (1 - p_worse) * ratio_n
let vshift_v = v(dp) - v(xdut.gp)
print ratio
print vshift_v
.endc
.end
