* Codina LNA top level
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test

xcg inp inn dp dn vbcg vbsink vss cg_pair
xcs inp inn outp outn vbcs vbcas test vss cs_pair
xmir dp dn outp outn trim0 trim1 trim2 trim3 vbshift vdd vss mirror
xload outp outn vss load
* the DDA compares the sum of the outputs with the sum of the diode nodes, so each of its pairs
* takes the diode node on its own side of the macro's axis
xcm outp outn dn dp vcmfb vcmfb vbtail vdd vss cmfb
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd vss bias

.ends codina_lna
