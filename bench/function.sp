* Main function: gain of a 100 MHz tone after power-up from 0 V

.control
* SUPPLY RAMP
* The fixture's supply is a DC source; both its DC and its t=0 value are set to 0 V
* so that nothing starts from the powered operating point.
let supply = @vdd[dc]
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 1e-6 $&supply ]

* TONE AT -30 DBM AVAILABLE
* peak emf behind the 100 ohm source, V^2/(8*100) = 1 uW
let emf = sqrt(8 * 100 * 1e-6)
alter @vsig[sin] = [ 0 $&emf 100e6 1e-6 ]

* POWER-UP AND TONE
save i(vdd) v(xlna.vcmfb) v(inp) v(inn) v(outp) v(outn)
* Trapezoidal integration stalls on ringing near 0.83 us of the ramp at ss_cold, so the
* ramp runs with Gear's method.
option method=gear
tran 100p 10u 0 100p uic
let supply_current = -i(vdd)
set wr_singlescale
wrdata function.data supply_current v(xlna.vcmfb) v(inp,inn) v(outp,outn)
.endc
