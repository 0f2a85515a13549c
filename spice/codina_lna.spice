* Codina LNA top level
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test

xcg inp inn dp dn vbcg vbsink vss cg_pair
xcs inp inn outp outn vbcs vbcas test vss cs_pair
xmir dp dn outp outn trim0 trim1 trim2 trim3 vbshift vdd vss mirror
xload outp outn vss load
xcm outp outn dp dn vcmfb vcmfb vbtail vdd vss cmfb
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd vss bias

.ends codina_lna
