* Bias cell setting the CG current, loaded by the CG pair with its drains held at the diode-node level
.include $ROOT/spice/cg_pair.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* SOURCE
* the board's 50 ohm per side, AC-coupled as in the fixture
rsp boardp 0 50
rsn boardn 0 50
ccp boardp inp 1n
ccn boardn inn 1n

* NEXT STAGE
* the mirror's diodes hold dp and dn near 1.2 V
vdp dp 0 1.2
vdn dn 0 1.2
xcg inp inn dp dn vbcg vbsink 0 cg_pair

xdut iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

.control
op
let i1_ma = -1000 * i(vdp)
print i1_ma
let i1_ma = -1000 * i(vdn)
print i1_ma
print v(vbsink) v(vbcg) v(vbtail) v(inp)
.endc
.end
