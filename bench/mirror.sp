* Mirror ratio at trim code 8 with 1.9 mA into each diode node, outputs held at the diode-node voltage
.param mode=0 code=8
.include $ROOT/spice/bias.spice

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
* MODE 0, CODE 8
op
let ratio_p = i(vsenseoutn) / i(vsensep)
let ratio_n = i(vsenseoutp) / i(vsensen)
* the worse side is the one further from 38/12
let ideal = 38 / 12
let p_worse = abs(ratio_p - ideal) ge abs(ratio_n - ideal)
let ratio = p_worse * ratio_p + (1 - p_worse) * ratio_n
let vshift_v = v(dp) - v(xdut.gp)
let excess_mode0_ua = 1e6 * (i(vsenseoutn) + i(vsenseoutp) - ideal * (i(vsensep) + i(vsensen))) / 2
print ratio
print vshift_v
print excess_mode0_ua

* MODES 1, 2 AND 3
* N = (15 + floor(code/2))/12 in mode 1 and (8 + floor(code/4))/12 in modes 2 and 3
foreach mode 1 2 3
  foreach code 8 0 15
    alterparam mode=$mode
    alterparam code=$code
    reset
    op
    if $mode = 1
      let ideal = (15 + floor($code / 2)) / 12
    else
      let ideal = (8 + floor($code / 4)) / 12
    end
    let ratio_p = i(vsenseoutn) / i(vsensep)
    let ratio_n = i(vsenseoutp) / i(vsensen)
    let p_worse = abs(ratio_p - ideal) ge abs(ratio_n - ideal)
    let ratio_mode = p_worse * ratio_p + (1 - p_worse) * ratio_n
    let excess_ua = 1e6 * (i(vsenseoutn) + i(vsenseoutp) - ideal * (i(vsensep) + i(vsensen))) / 2
    if $code = 8
      echo ratio_mode{$mode} = $&ratio_mode
      echo excess_mode{$mode}_ua = $&excess_ua
    else
      echo ratio_mode{$mode}_code{$code} = $&ratio_mode
    end
  end
end
.endc
.end
