* Two-pole common-mode loop of ideal elements, broken and probed as in bench/cmloop.tcl
.param probe_volts=1 probe_amps=0

* LOOP PROBE
vprobe vcmgate vcmfb dc 0 ac {probe_volts}
iprobe 0 vcmfb dc 0 ac {probe_amps}

* FIRST STAGE
* 1 mS into 10k and 1 pF, inverting
gfirst inner 0 vcmgate 0 1m
rinner inner 0 10k
cinner inner 0 1p

* SECOND STAGE
* 2 mS back into vcmfb, so that the loop inverts once
gsecond vcmfb 0 0 inner 2m
rdrive vcmfb 0 1k
cdrive vcmfb 0 2p

* LOAD ON THE BREAK
rload vcmgate 0 4k
cload vcmgate 0 0.5p

.control
set wr_singlescale
ac dec 40 1e5 1e10
let driver_volts = v(vcmfb)
let probe_current = -i(vprobe)
wrdata cmloop_toy_voltage.data real(driver_volts) imag(driver_volts) real(probe_current) imag(probe_current)
alterparam probe_volts=0
alterparam probe_amps=1
reset
ac dec 40 1e5 1e10
let driver_volts = v(vcmfb)
let probe_current = -i(vprobe)
wrdata cmloop_toy_current.data real(driver_volts) imag(driver_volts) real(probe_current) imag(probe_current)
.endc
.end
