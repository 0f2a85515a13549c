* CM loop of the cmfb cell closed on its own, outputs fed with the mirror's excess current
.param mode=0
.include $ROOT/spice/bias.spice
.include $ROOT/spice/load.spice
.param excess=0.4m
.param vdiode={vdd - 0.95}
.param rfeed=5k

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* the DDA's own supply, whose current is that of its two tails
vddcm vddcm 0 {vdd}
iref vdd iref 100u

* DIODE NODES
* held at the mirror diode's level through its small-signal resistance, 1/Gd at typical
vdp dpsrc 0 {vdiode}
rdp dpsrc dp 150
rdn dpsrc dn 150

* NEXT STAGE AND FEED
* The mirror's excess over the CS current enters each output through rfeed from a level that
* gives exactly the excess once the output sits at the diode level; the load and the mixer's
* 200 ohm differential with 1 pF per side take no CM current.
vfeed feed 0 {vdiode + excess * rfeed}
rfeedp feed outp {rfeed}
rfeedn feed outn {rfeed}
rmixer outp outn 200
cmixp outp 0 1p
cmixn outn 0 1p
* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xload outp outn gain0 gain1 vdd 0 load

xdut outp outn dp dn vcmfb vcmfb vbtail gain0 gain1 vddcm 0 cmfb
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

.control
* MODE 0
op
let offset_low = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_low = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_low = v(vcmfb)
print offset_low sink_low vcmfb_low
set offset_low = $&offset_low
alterparam excess=1.2m
reset
op
let offset_high = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_high = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_high = v(vcmfb)
let tail_ua = -1e6 * i(vddcm) / 2
print offset_high sink_high vcmfb_high tail_ua
let offset_mv = max(abs($offset_low), abs(offset_high))
print offset_mv

* MODE 1
alterparam mode=1
alterparam excess=0.2m
reset
op
let offset_low = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_mode1_low = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_mode1_low = v(vcmfb)
print sink_mode1_low vcmfb_mode1_low
set offset_low = $&offset_low
alterparam excess=0.6m
reset
op
let offset_high = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_mode1_high = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_mode1_high = v(vcmfb)
let tail_mode1_ua = -1e6 * i(vddcm) / 2
print sink_mode1_high vcmfb_mode1_high tail_mode1_ua
let offset_mode1_mv = max(abs($offset_low), abs(offset_high))
print offset_mode1_mv

* MODE 2
alterparam mode=2
alterparam excess=0.1m
reset
op
let offset_low = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_mode2_low = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_mode2_low = v(vcmfb)
print sink_mode2_low vcmfb_mode2_low
set offset_low = $&offset_low
alterparam excess=0.3m
reset
op
let offset_high = 1000 * ((v(outp) + v(outn)) / 2 - (v(dp) + v(dn)) / 2)
let sink_mode2_high = 1000 * (v(feed) - v(outp)) / @rfeedp[resistance]
let vcmfb_mode2_high = v(vcmfb)
let tail_mode2_ua = -1e6 * i(vddcm) / 2
print sink_mode2_high vcmfb_mode2_high tail_mode2_ua
let offset_mode2_mv = max(abs($offset_low), abs(offset_high))
print offset_mode2_mv
.endc
.end
