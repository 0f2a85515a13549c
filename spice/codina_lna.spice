* Codina LNA top level
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test gain0 gain1

xcg inp inn dp dn vbcg vbsink vss cg_pair
xcs inp inn outp outn vbcs vbcas test gain0 gain1 vdd vss cs_pair
xmir dp dn outp outn trim0 trim1 trim2 trim3 gain0 gain1 vbshift vdd vss mirror
xload outp outn gain0 gain1 vdd vss load
xcm outp outn dp dn vcmfb vcmfb vbtail gain0 gain1 vdd vss cmfb
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd vss bias

.ends codina_lna
