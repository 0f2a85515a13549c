* Codina LNA model at one trim code, pins as the transistor macro
* The .model cards codina_p and codina_n and the parameters codina_rl, codina_rl_mode1 and
* codina_rl_mode2 come from the model bench's codina_parameters.spice. The trim, test and gain
* pins are not connected inside, so the code and the mode are the parameters code and mode and
* the model is the LNA with test low.
.subckt codina_lna inp inn outp outn vdd vss iref trim0 trim1 trim2 trim3 test gain0 gain1
nsidep inp outn vss codina_p code={code} mode={mode}
nsiden inn outp vss codina_n code={code} mode={mode}
rl outp outn {mode == 0 ? codina_rl : (mode == 1 ? codina_rl_mode1 : codina_rl_mode2)}
* the reference pin sits near 0.6 V at 100 uA
riref iref vss 6k noisy=0
.ends codina_lna
