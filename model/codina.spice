* Codina LNA, behavioural model at one trim code, with the pins of the transistor macro
* Two sides of model/codina.va (codina_side, compiled by make model) and the load between the
* outputs. The .model cards codina_p and codina_n and the parameter codina_rl come from the
* fit that bench/model.tcl writes. The trim code is the parameter code; the trim and test pins
* are left unconnected inside, and the model is the LNA with test low.
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test
nsidep inp outn vss codina_p code={code}
nsiden inn outp vss codina_n code={code}
rl outp outn {codina_rl}
* the reference pin sits near 0.6 V at 100 uA
riref iref vss 6k noisy=0
.ends codina_lna
