* Codina supply power at trim code 15, settled after power-up from 0 V

.include fixture.sp
.include ../build/merged/codina_lna.spice

.param code=15 test=0 mode=0

.control
* SUPPLY RAMP
* The fixture's supply is a DC source; both its DC and its t=0 value are set to 0 V
* so that the chip settles into whatever state it powers up in.
let supply = @vdd[dc]
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 1e-6 $&supply ]

* POWER-UP
* the tone source stays at its DC value of 0 V
save v(vdd) i(vdd) v(xlna.vcmfb)
* Gear's method, as in the function bench, where trapezoidal integration stalls on ringing
* during the ramp at ss_cold
option method=gear
tran 1n 12u 0 1n uic
let supply_current = -i(vdd)
let supply_power = v(vdd) * supply_current

* SETTLED WINDOW
meas tran supply_current_settled avg supply_current from=10u to=12u
meas tran supply_power_settled avg supply_power from=10u to=12u
meas tran vcmfb_settled avg v(xlna.vcmfb) from=10u to=12u
let supply_ma = 1000 * supply_current_settled
let power_mw = 1000 * supply_power_settled
print supply_ma power_mw
.endc
