# Design failures

Each entry gives what failed, its cause, the fix and the run that showed it. Figures come from the schematic. Runs named `signoff sim` were made with `signoff sim signoff/codina.toml BENCH --corner CORNER` from the project root. The first four were found in hand-run ngspice operating points and .noise runs of the whole macro in the fixture at tt, before the benches existed, and those decks were not kept.

## Bias copies off by up to 70%

- Failed: the PMOS copies of the 100 uA reference carried 83 to 171 uA, so the CS pair ran at 6.1 mA against 3.9 mA of mirror current. The excess went negative, M5 cut off, vcmfb fell to 0 V and the outputs sat at 0.33 V.
- Cause: pfet_01v8 at L = 0.15 um has gds/gm near 0.13, and the copies sit between 0.6 and 1.1 V of Vsd.
- Fix: the bias PMOS devices are L = 0.5 um (gds/gm near 0.007). The copies now carry 98 to 104 uA.
- Run: hand-run operating point, tt.

## DDA tail starved

- Failed: the DDA tail node sat at 1.68 V, 0.12 V under the supply, with the tail in triode.
- Cause: pairs of W = 10 um at 25 uA need about 0.76 V of Vsg above an input level of 0.9 V.
- Fix: W = 40 um pairs in weak inversion, each in its own well tied to its tail.
- Run: hand-run operating point, tt.

## Noise figure 5.1 to 5.8 dB with the first mirror

- Failed: NF at tt was 5.1 dB at 100 MHz and 5.8 dB at 1 GHz. At 300 MHz the mirror diodes gave 0.87 of F - 1 and the CS devices 0.58, against 0.55 and 0.25 in the noise budget.
- Cause: the short-channel devices show a channel noise factor near 1.5, and an undegenerated diode at 0.28 V of overdrive has gm/I near 9. A drain-side PMOS switch also dropped 0.29 V, because its body at vdd raised its threshold.
- Fix: each mirror unit is a series switch at the supply, a 550 ohm res_high_po and a 10 um device at about 0.4 V of overdrive. The switch in the source sees the whole supply as Vsg and drops about 50 mV, which adds to the degeneration.
- Run: hand-run .noise at 300 MHz, tt, with per-device contributions.

## S11 of -7.4 dB at 862 MHz

- Failed: S11 reached -7.4 dB at 862 MHz with N = (30 + code)/12 and a 1.9 mm CS device.
- Cause: the CS gate capacitance appears at the pin through the 20 pF coupling cap. The input held about 3.4 pF per side.
- Fix: N = (30 + code)/13, a CG current of 1.9 mA and a CS device of 1150 um. S11 became -9.3 dB.
- Run: hand-run AC, tt.

## Test switch leakage of 0.093

- Failed: `cs_leak` was 0.093 with 280 um test switches.
- Cause: Ron of about 7 ohm against 1/(w Cc) of 80 ohm at 100 MHz.
- Fix: 600 um switches. `cs_leak` is 0.044.
- Run: `signoff sim ... trim --corner tt --samples 0`.

## Trim pick away from the cancelling code

- Failed: at tt the tester picks code 10 while the CG channel noise is smallest at code 6 at 500 MHz, and at codes 7 and 8 at 100 MHz.
- Cause: the CG sink's output conductance shunts the input node. With a shunt R_k the ratio rule lands at N = k gm2 Rs (1 + Rin/R_k) while the noise cancels at N = k gm2 (Rs || R_k). The 8% gap fits R_k near 1.2 kohm. At 500 MHz the pole of the diode node also turns the CG path against the CS path, which makes the null shallow.
- Fix attempt: the CG source was raised from 0.37 to 0.43 V, so the sink keeps 0.18 V of Vds. The gap stayed at 4 codes. The NF excess at the pick is 0.06 dB, within the 0.2 dB of the trim row, because NF falls gently with the code.
- Run: `signoff sim ... trim --corner tt --samples 0` (`trim_code`, `cancel_code`).
- Open: the CG sink's output resistance must rise (longer sink, more Vds) or the tester rule must use the sink's conductance.

## Stack headroom at ss_cold

- Failed: at ss_cold (1.71 V, -40 C) the CG device and its sink both sit at the edge of saturation (CG Vds 0.10 V with Vdsat 0.11 V, sink Vds 0.08 V). Rin rises and S11 reaches -4.38 dB. At ss_hot S11 also misses -8 dB.
- Cause: the stack of sink degeneration (0.27 V), sink, CG, mirror Vsg (1.12 V at ss_cold), mirror degeneration and switch needs about 1.75 V, and the degeneration that keeps the noise figure near its limit at tt takes the margin.
- Attempts, each with `signoff sim` of `ac` and `noise` at tt and `ac` at ss_cold:
  1. No mirror degeneration: ss_cold S11 -8.8 dB, but tt NF 5.07 dB.
  2. 320 ohm mirror degeneration: tt NF 4.80 dB, ss_cold S11 -6.3 dB.
  3. 435 ohm mirror degeneration and the CG source at 0.40 V: tt NF 4.75 dB, ss_cold S11 -6.9 dB.
  4. Mirror switches of twice the width: ss_cold S11 -5.0 dB, tt NF 4.62 dB, because the switch's own resistance was part of the degeneration.
  5. That and a 140 um CG device: ss_cold S11 -5.0 dB, tt Rin 90 ohm and NF 4.61 dB.
- Kept: 550 ohm mirror degeneration, 10 um switches and the CG source at 0.43 V. `signoff run signoff/codina.toml` gives S11 -9.19 dB at tt and -4.38 dB at ss_cold. The s11 row stays open.

## Noise figure over the limit at ss_hot and tt

- Failed: NF reaches 5.06 dB at ss_hot and 4.52 dB at tt (`signoff run signoff/codina.toml`).
- Cause: at tt and 100 MHz the CS devices give 0.56 of F - 1 in channel noise and 0.27 in flicker noise, the sink 0.37 and the mirror about 0.5, against a budget of 1.12 in all. The CS term follows gamma/(k N) and the sink and mirror terms follow I1/V, where V is the voltage that the degeneration may take. N, I1 and the CS width are held by the S11 row and the power row, since the CS gate capacitance seen at the pin grows as N over the CS fT, and the excess-current rule ties the CS current density to I1. The breakdown is from a hand-run single-frequency .noise of the noise bench deck at tt, with per-device contributions.
- Attempts: the mirror and headroom variants above, and 140 ohm of M5 degeneration in place of 70 ohm, which gave tt NF 4.50 dB but failed as the next entry says.
- Open: the noise needs either more headroom at the slow corners or a change of the power split, which the next release takes up.

## CM loop without gain at ss_cold, code 15

- Failed: with 140 ohm under M5 the CM loop had 2 dB of DC loop gain at ss_cold, code 15, and the outputs sat 68 mV above the diode level.
- Cause: about 2.6 mA through M5 dropped 0.41 V in its degeneration, and M5 went into triode (Vds 67 mV against Vdsat 110 mV).
- Fix: 100 ohm and a 400 um M5. The loop gain at that point is 26.9 dB and the margin 67.6 deg, while tt NF moved from 4.50 to 4.52 dB.
- Run: `signoff sim signoff/codina.toml cmloop --corner ss_cold` and `noise --corner tt`.

## Test switch leakage at the slow corners

- Failed: `cs_leak` is 0.067 at ss_cold, above the 0.05 that keeps the pick on the cancelling code, while it is 0.044 at tt.
- Cause: the 600 um switch has less overdrive at the slow corner.
- Run: `signoff sim signoff/codina.toml trim --corner ss_cold --samples 0`.
- Open: the trim row is still met there (0.03 dB), so the switch is left for the next release.
