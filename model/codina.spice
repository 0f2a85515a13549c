* Codina LNA model at one trim code, pins as the transistor macro
* The .model cards codina_p and codina_n and the parameter codina_rl come from the model bench's
* codina_parameters.spice. The trim and test pins are not connected inside, so the code is the
* parameter code and the model is the LNA with test low.
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test gain0 gain1
nsidep inp outn vss codina_p code={code}
nsiden inn outp vss codina_n code={code}
rl outp outn {codina_rl}
* the reference pin sits near 0.6 V at 100 uA
riref iref vss 6k noisy=0
.ends codina_lna
