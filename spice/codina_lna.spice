* Codina LNA top level
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test

xcg inp inn dp dn vbcg vbsink vss cg_pair
xcs inp inn outp outn vbcs vbcas test vss cs_pair
xmir dp dn outp outn trim0 trim1 trim2 trim3 vbshift vdd vss mirror
xload outp outn vss load
xcm outp outn dp dn vcmfb vcmfb vbtail vdd vss cmfb
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd vss bias

* WIRE LOADS
* 0.1 fF/um on the routes between blocks
cwinp inp vss 20f
cwinn inn vss 20f
cwdp dp vss 25f
cwdn dn vss 25f
cwoutp outp vss 40f
cwoutn outn vss 40f
cwcmfb vcmfb vss 10f
cwbcg vbcg vss 15f
cwbsink vbsink vss 15f
cwbshift vbshift vss 15f
cwbcs vbcs vss 20f
cwbcas vbcas vss 20f
cwbtail vbtail vss 10f

.ends codina_lna
