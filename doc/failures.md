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
- Kept in the first release: 550 ohm mirror degeneration, 10 um switches and the CG source at 0.43 V. `signoff run signoff/codina.toml` gave S11 -9.19 dB at tt and -4.38 dB at ss_cold.
- Fix: the level-shifted diode. Its gate line sits 0.26 V (tt) below dp through a 13 kohm res_high_po carrying 20 uA from the vbshift sink, and a 10 pF MIM ties it to dp at RF. With a 10 kohm shift alone, S11 at ss_cold became -8.32 dB at code 8 (hand-run AC of the schematic). With the sizes below it is -8.60 dB on the extracted core (`signoff sim signoff/codina.toml ac --corner ss_cold`), and the stack is in doc/headroom.md.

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
- Open in the first release: the trim row was still met there (0.03 dB). The 40 pF Cc of the second release made the leakage larger, as the entry on the test switch with 40 pF says.

## Noise figure at the hot corners

- Failed: after the level shift, NF is 5.34 dB at ff_hot and 5.14 dB at ss_hot on the extracted core, at 862 MHz in both cases, and 4.49 dB at tt (`signoff sim signoff/codina.toml noise --corner CORNER`).
- Cause: every device's thermal noise rises with temperature while the source stays at 290 K, and at ff_hot the low resistors cut every degeneration drop. The CS channel noise is held near gamma/(k N) by the cancelling condition N = k gm2 Rs, so only k, N and gamma move it, and the pin capacitance limits all three. The per-device split is in doc/noise_breakdown.md.
- Attempts: seven, one record a file under doc/attempts/nf/ (1.md to 7.md), each with what was changed, its runs, NF at ff_hot, ss_hot and tt, S11 at ss_cold and power at tt where it was taken. Attempts 3, 5 and 6 are kept, and the 40 pF Cc of attempt 1 stands in the design since attempt 3.
- Result: the locked nf row carries out_of_reach with those records. ff_hot stays about 0.7 dB over the limit on the macro's extraction, and the limit is met at tt. The row stays printed as unmet in signoff/pending with the figure of the last CI run.

## Diode-node pole after extraction

- Failed: the pole of the diode node falls from 2.1 GHz on the schematic to 1.27 GHz at tt and 1.08 GHz at ss_hot on the extracted core, below the 1.5 GHz that the noise budget assumes (`diode_pole_ghz` of the ac bench, `signoff sim signoff/codina.toml ac --corner tt`). NF at 862 MHz at tt rose from 4.32 to 4.49 dB.
- Cause: the gate line and dp run as metal3 tracks along the three rows of the mirror array, and they carry about 350 fF of wiring to vss, vdd, the outputs and the unit sources, plus about 90 fF of Cb's bottom plate on dp (Magic's extraction of build/merged/mirror.spice).
- Attempt: the mirror's row tracks were reordered. The p diode node and gate line run in two neighbouring slots under the units' drain and gate terminals and the n pair above them, with three spare slots on each side of each pair, and the unit stack stands 2.56 um higher to make room. The supply track at the top of each unit is 0.34 um tall in place of 0.8 um. The cell grew from 32,912 to 39,907 um2. The figures below are from `make extract` and `signoff sim signoff/codina.toml ac` and `noise` at each corner, and the wiring is the sum of the Cw lines of build/merged/mirror.spice on each net, leaving out the part between a gate line and its own diode node, which sits in parallel with Cb.

| Figure | Before | After |
|---|---|---|
| Wiring on gp and dp | 402 fF | 248 fF |
| Wiring on gn and dn | 378 fF | 269 fF |
| Pole at tt, ss_cold, ss_hot, ff_cold, ff_hot | 1.28, 1.39, 1.08, 1.60, 1.34 GHz | 1.38, 1.49, 1.17, 1.73, 1.45 GHz |
| NF at ff_hot, ss_hot, tt | 5.37, 5.17, 4.51 dB | 5.31, 5.09, 4.46 dB |
| S11 at ss_cold | -8.56 dB | -8.60 dB |

- Still open: the wiring fell by 38% on the p side and 29% on the n side, short of half. About 87 fF of what is left on each side is Cb's bottom plate over the substrate, which no routing removes. Each gate and diode track keeps about 0.09 fF/um of fringe to the nwell along three rows of 151 um, and the n lanes still run about 2 um past the unit sources and the output lanes. The schematic gives 2.19 GHz at tt and 1.85 GHz at ss_hot (`signoff sim signoff/codina.toml ac --corner CORNER --schematic`), so the extracted capacitance is still about 1.59 times that of the devices alone, against 1.23 times for 1.5 GHz at ss_hot. The pole stays 0.33 GHz short at ss_hot, 0.12 GHz at tt, 0.05 GHz at ff_hot and 0.01 GHz at ss_cold, and only ff_cold is met.

## Reference copies off after a degeneration change

- Failed: with the sink replica's degeneration lengthened to 12.2 um, the CS current rose to 4.6 mA, the excess current at code 0 vanished and the tester could not pick a code (`signoff sim signoff/codina.toml cmloop --corner tt`, loop gain not above 0 dB).
- Cause: the NMOS that sets vbtail copies the reference through its own degeneration, which stayed at 9.8 um, so every PMOS copy carried more than iref.
- Fix: both degenerations are 12.2 um, and a comment in bias says that they must match.

## Excess current at code 0 with the narrower CS device

- Failed: with M2 at 950 um and its replica scaled to 25 um, I2 was 4.16 mA and the excess current at code 0 0.29 mA, 7% of I2 against the 10% of the budget (hand-run operating point, tt, code 0).
- Cause: M2 and its replica sit at different drain voltages, so the ratio of widths is not the ratio of currents.
- Fix: a 27 um replica. I2 is 3.87 mA at tt, and the CI run (`bash .ci/run`, cmloop bench) gives an excess at code 0 of 0.56 mA at tt and 0.36 mA at ff_hot. At ff_hot that is about 9% of I2, a little under the 10% of the budget, and the loop still has 87.6 deg of margin there.

## Test switch leakage with 40 pF

- Failed: `cs_leak` is 0.14 at tt and 0.22 at the slow process (tester conditions, 27 C and 1.8 V), above the 0.05 that keeps the pick on the cancelling code (trim bench in the CI run, `bash .ci/run`, extracted core).
- Cause: the leakage is about Ron w Cc, and Cc doubled while the switch shrank from 600 to 400 um for the pin capacitance. A switch that meets 0.05 with 40 pF would be about 1100 um and cost about 0.3 pF on the pin.
- Kept: the trim row holds, because NF falls gently with the code. In the same run the pick and the code of least CG noise are 11 and 10 at tt, 8 and 11 at the slow process and 15 and 13 at the fast one, and the NF excess at the pick is at most 0.11 dB (ss_cold).

## Power-up transient stalled at ss_cold

- Failed: the function bench did not finish in 30 minutes at ss_cold (`signoff sim signoff/codina.toml function --corner ss_cold`).
- Cause: trapezoidal integration stalls about 0.83 us into the supply ramp, when vdd is near 1.42 V and the outputs rise quickly. The same deck ran to 900 ns at once with Gear's method, with rshunt or with a looser trtol.
- Fix: the function and power benches run the ramp with Gear's method. The full function run at ss_cold then took 2.7 minutes on a loaded machine.

## Transient benches slow on the extracted core

- Failed: one iip2 run took about 6 CPU minutes with cg_pair and cs_pair extracted by Magic, against well under a minute on the schematic, which would have taken the 20 mismatch samples alone past a quarter of an hour on 8 cores.
- Cause: Magic writes one instance a finger, about 1,300 MOS instances in the drawn cells (400 of them the mirror's dummies) against 46 in their schematics.
- Fix: `make extract` joins parallel fingers and units of Magic's netlist into one instance with m and mult equal to their count (tcl/netlist.tcl), and keeps every parasitic capacitor. The LNA's benches simulate that netlist. The ac figures at tt agree with Magic's own netlist to the last printed digit (hand comparison of `signoff sim ... ac --corner tt` with and without the join). The 20 iip2 samples then took 15 CPU minutes in all, with the mirror still schematic.

## CG input resistance at ff_cold

- Failed: the cg_pair row missed its 80 ohm floor at ff_cold with 78.4 ohm on the extracted cell (`signoff run signoff/cg_pair.toml`), while the other corners gave 100.9 to 115.5 ohm.
- Cause: I1 is fixed by iref, so gm1 follows the mobility and threshold of the fast, cold device.
- Fix: a CG device of 90 um in place of 100 um, with its replica in bias scaled to match. Rin runs from 80.3 ohm at ff_cold to 116.2 ohm at ss_hot on the extracted cell.

## Trim span at the fast process

- Failed: with the 100 um CG device, the tester refused the fast process, because the target Rin/Rs of 0.946 lay more than half a step below the ratio of code 15, 0.956 (`signoff sim signoff/codina.toml ac --corner ff_cold`).
- Cause: the ratio rule picks N near k gm2 Rs (1 + Rin/Rk), and k gm2 of the fast process at 27 C puts that at the top of the span. The tt pick is code 11 and the ss pick code 8, so the span is not centred.
- Attempts: the 90 um CG device of the previous entry leaves the target 0.0013 inside half a step at code 15. A CS replica of 28 um in place of 27 um (I2 3.6% lower) moved every pick one code down, to 10, 7 and 14, but took NF at tt to 4.53 dB (`signoff sim ... noise --corner tt`).
- Kept: the 27 um replica. The fast process picks code 15 at the top of the span. Twelve diode units would centre the span, but not with a common centroid of the present array.

## Common-mode loop margin after extraction

- Failed: with the mirror extracted, the CM loop's phase margin at ss_cold fell from 49.8 to 46.7 deg at code 0, against 45 deg (`signoff sim signoff/codina.toml cmloop --corner ss_cold`).
- Cause: the extracted output and diode nodes carry more capacitance, which lowers the non-dominant poles.
- Fix: the compensation capacitor is two 30 x 30 um units (3.6 pF). The margin at ss_cold is 55.3 deg.

## CS gates settling into the function window

- Failed: with Cc of 40 pF and Rg of 23 kohm, vcmfb settled only 9.55 us after the start of the ramp at ss_cold, 0.25 us before the window of the function bench (`signoff sim signoff/codina.toml function --corner ss_cold`).
- Cause: the CS gates return to vbcs through Rg and Cc, and the time constant doubled with Cc.
- Fix: Rg of 11.5 kohm, which keeps the high-pass corner near 350 kHz. vcmfb settles at 6.63 us at ss_cold and 5.59 us at tt.

## Mirror ratio measured with the outputs on the diode node

- Failed: the first model bench held the mirror's outputs at their diode nodes at RF as well as at DC, as the mirror's own bench does, and its N of 2.30 at code 0 put the model 0.58 dB under the transistor LNA at 500 MHz at every code (`tclsh bench/model.tcl` run by hand on the header and extracted-core netlist of `signoff sim signoff/codina.toml ac --corner tt`).
- Cause: the mirror's output resistance is low, about 550 ohm a side at code 0, so an output that follows the diode node draws a current of its own. In the LNA the output swings against the diode node, not with it.
- Fix: the bench finds the diode-node level with the outputs following, then holds them there as fixed sources. N is 2.03 at code 0, and the output admittance of the units goes into the model's output node.

## CS output conductance with the pins left floating

- Failed: the CS pair's output conductance came out 0.95 mS a side with both outputs driven in phase, against 0.33 mS in opposite phase, and the model's output node was 0.4 mS a side too lossy (`tclsh bench/model.tcl` run by hand on the header and extracted-core netlist of `signoff sim signoff/codina.toml ac --corner tt`).
- Cause: driven in phase, the outputs reach the CS gates through the cascode's capacitances, and the pins, held only by the 1 Gohm common-mode path of the source, follow. In the LNA the CG devices hold the pins in either mode.
- Fix: the block benches drive the outputs in opposite phase, as the LNA does. The model then met the transistor LNA within 0.06 dB at 50 MHz at tt and code 0, and within 0.18 dB at 500 MHz (same run).

## CS path without its phase

- Failed: with a real kgm2 the model was 0.18 dB under the transistor LNA at 500 MHz at tt and code 0, and its phase at 850 MHz lagged 5 deg less (`tclsh bench/model.tcl` run by hand on the header and extracted-core netlist of `signoff sim signoff/codina.toml ac --corner tt`).
- Cause: the CS path lags 4.9 deg at 500 MHz through its cascode node. That lag brings it nearer in phase to the CG path, which lags behind the diode-node pole, so the two add to more than the model gave.
- Fix: the model's CS path has a pole fcs, taken from the CS pair's own phase at 500 MHz in its block deck (5.9 GHz at tt). The model row is 0.14 dB at tt (`signoff sim signoff/codina.toml model --corner tt`).

## Model operating point on the wrong root

- Failed: at ss_cold the model's gain at 500 MHz was 0.7 dB at code 15 against 17.9 dB on the transistors (`signoff sim signoff/codina.toml model --corner ss_cold`).
- Cause: the CG path's third-order coefficient is -0.93 A/V^3 at ss_cold, and a cubic pin current has a second root near -0.6 V, where the operating point landed.
- Fix: the second- and third-order terms fade as 1/(1 + (v/vlim)^4) with vlim of 50 mV, so the pin current rises with v everywhere. The fading changes the sixth order and up, and the two-tone records drive the pins with at most 14 mV a side. The model row is 0.13 dB at ss_cold.

## Mirror noise against code

- Failed: a split of the mirror's output noise into a diode part in N^2 and a units part in N gave the diode part a negative density (`tclsh bench/model.tcl` run by hand on the header and extracted-core netlist of `signoff sim signoff/codina.toml ac --corner tt`).
- Cause: the 30 fixed output units make the same noise at every code, and only the 15 trimmed units grow with N, so the noise rose more slowly than N.
- Fix: the bench measures the mirror's noise at codes 0, 8 and 15 and splits it three ways, N^2 for the diode side, a constant for the fixed units and N - n_fixed for the trimmed units.

## Noise sweep short of 862 MHz

- Failed: the noise bench swept 40 points a decade from 100 to 862 MHz, and ngspice's .noise ends such a sweep on its last point below the stop frequency, 841 MHz. The nf row and its 862 MHz figure were taken at 841 MHz (found by the datasheet's curve check on `signoff sim signoff/codina.toml noise --corner tt`). The AC sweeps of the ac bench do end on 862 MHz.
- Cause: unlike .ac, ngspice's .noise adds no point at the stop frequency of a decade sweep.
- Fix: the noise bench sweeps 39 linear points from 100 to 862 MHz. Noise figures quoted above this note "at 862 MHz" from the noise bench were taken at 841 MHz. The breakdown bench already ran single points at 862 MHz.

## Model noise figure under the transistors

- Failed: the model's noise figure at tt and code 8 was 4.19 dB at 100 MHz against 4.48 dB on the transistor LNA (the check of `make records`, both on the extracted core of the tt fit). The mirror's diode side gave 1.54 times more noise power at the LNA's output than the model gave it.
- Cause: the block deck shorts the pins to measure the diode side's and the CG devices' noise, and the CG device's output conductance, 1.68 mS at tt, then shunts the diode node (6.2 mS), so the bench saw that noise reduced by gd/(gd + gds). In the LNA the CG source sits at the source resistance and takes far less of it.
- Fix: the model's CG branch carries gds, and the bench refers the CG, diode-side and sink noise back through the splits that the model makes itself. The check gives 4.45 dB against 4.48 dB at 100 MHz, 4.33 against 4.25 dB at 500 MHz, and 4.76 against 4.57 dB at 862 MHz, where the model's gain is 0.18 dB low (doc/records.md).

## Resistor groups of one unit once every cell was extracted

- Failed: with cmfb and bias extracted as well, the tester refused its pick at tt because |Gc| no longer rose with the code, and the LNA's gain was about 0.1 (`signoff sim signoff/codina.toml ac --corner tt`). The operating point had 2.2 mA of supply current against 15.7 mA, and replacing any one extracted cell by its schematic brought it back.
- Cause: ngspice applies m to the kit's fixed-width resistors (res_high_po_1p41 and the like, as Magic writes them) only while some instance of the generic res_high_po stands in the same netlist. The schematics of cmfb and bias had held one, so every joined resistor group of the extracted cells had been simulated right. With all six cells extracted, each group (the sinks' 19 units, the mirror's degeneration) became one unit. A test deck of one res_high_po_1p41 with m=19 gives the current of one unit, and of nineteen as soon as a generic res_high_po is added.
- Fix: `make extract` writes each joined group of fixed-width resistors as the generic res_high_po with its drawn width (tcl/netlist.tcl, tested in tests/netlist.test). The LNA's gain at tt was then 14.98 dB at its least in band and S11 -9.44 dB, as expected for the design at that point.

## High-resistance implant missing from the macro's GDS

- Failed: the macro's LVS read every res_high_po as res_generic_po, and its DRC found 213 rpm.1a faults (`signoff run signoff/codina_lna.toml`), while each cell passed on its own GDS.
- Cause: Magic leaves out the layers made by bloat-all, here rpm (86/20), from a cell that it has already written to a GDS file in the same session. The cells are written one by one before the macro, so the macro's copy of every resistor cell lost its implant. A two-cell test showed the same: a parent written after its child lost the child's rpm.
- Fix: before the macro is written, layout/codina_lna.tcl saves every cell under build/layout/mag and reads it back. Every cell of the macro's GDS then matches its own GDS layer by layer (klayout comparison of the two).

## Route capacitance of the hierarchical extraction

- Failed: the top cell of Magic's hierarchical netlist held -2.5 pF between vdd and vss and about -0.3 pF on nets inside the mirror, and the same placement with no route drawn still held -3.6 pF.
- Cause: Magic's top cell carries corrections to the substrate capacitance of its instances' own hierarchical netlists. The simulated leaves come from their own flat extractions, which need no such correction.
- Fix: layout/codina_lna.tcl extracts the macro and a bare copy of its placement, and tcl/netlist.tcl keeps the difference as the route capacitance (dp 17 fF, dn 17 fF, outp 24 fF, outn 36 fF on the macro as drawn). Capacitors from a route to a net inside a block have no node to reach in a leaf extracted on its own and are left out; they sum to about 43 fF, most of it over the mirror, and the netlist says so in a comment.

## Route capacitance short of the flat extraction

- Failed: the hierarchical netlist that every locked row runs on held less capacitance than Magic's flat extraction of the same macro, summed over each net's capacitors: inp 1,959 against 1,988 fF, outp 433 against 467 fF, dp 688 against 706 fF, and it held a negative capacitor (`Croute34 inp vss -4.63e-15`). A net's capacitance can't fall when metal is added.
- Cause: almost all of the gap was in each net's capacitance to vss. On inp the leaves and routes gave 15.7 fF to vss against 41.0 fF in the flat extraction, on outp 17.9 against 44.6 fF and on vbshift 132 against 147 fF. Magic's hierarchical top cell carries the routes' substrate capacitance together with its corrections of the instances' substrate capacitance under them, and subtracting the bare placement gives back only the corrections that appear without routes. A further 36 fF of route capacitance to nets inside the blocks had no node in the top cell and was left out.
- Fix: the second Magic pass also extracts the macro flattened, and tcl/netlist.tcl takes the routes as the flat extraction's capacitors less every capacitor of the leaf netlists that the benches simulate, mapped onto the top cell's nets. A route's capacitance to a net inside a block goes to vss. The bare placement is gone. The top cell's instances still come from the hierarchical extraction, so a wiring slip of the macro reaches the benches. tests/netlist.test holds the converter to a known answer and the built macro to its flat extraction within 1% or 3 fF on every RF and bias net, with no negative capacitor.
- The figures below are the macro of the fourth release, before the gain modes (`make extract`, then each net's capacitors summed over build/merged/codina_lna.spice and the leaves it instantiates, against `signoff extract signoff/codina_lna.toml codina_lna`). The project's flattened extraction agrees with signoff's within 0.5 fF on these nets.

| Net | Before, fF | After, fF | Flat, fF |
|---|---|---|---|
| inp | 1,958.7 | 1,988.0 | 1,988.3 |
| inn | 1,968.9 | 1,987.7 | 1,988.0 |
| outp | 433.4 | 467.3 | 467.4 |
| outn | 467.5 | 492.9 | 493.0 |
| dp | 688.0 | 706.1 | 706.1 |
| dn | 698.9 | 717.8 | 717.8 |
| vbcg | 588.8 | 591.7 | 591.8 |
| vbsink | 318.4 | 323.2 | 323.3 |
| vbshift | 165.4 | 180.4 | 180.4 |
| vbcs | 642.8 | 650.4 | 650.3 |
| vbcas | 671.7 | 682.7 | 682.7 |
| vbtail | 152.6 | 153.2 | 152.7 |
| vcmfb | 264.1 | 264.3 | 263.9 |
| iref | 70.1 | 70.1 | 70.1 |

## Diode nodes sensed across the axis

- Failed: with the cmfb's dp pin on its north side, the macro first wired the diode node dn to it and dp to its dn pin, which keeps the common mode that the DDA senses. The diode-node pole fell from 1.365 to 1.264 GHz at tt (`signoff sim signoff/codina.toml ac --corner tt`, with and without the exchange in the top level).
- Cause: each DDA pair then compares an output with the diode node of the other half, which moves in opposite phase, so the pair's tail no longer follows its gates and their capacitance reaches the diode node several times over. With the schematic's pairing (outp with dp, outn with dn) the two gates move together and the tail bootstraps them.
- Fix: the cmfb's dp pin moved to the south side and dn to the north, and the top level keeps the schematic's pairing.

## Shorts in the first macro

- Failed: the first macro's hierarchical netlist had vbcas on vss and outn on vdd, and the bias cell overlapped the east side of the ring (`make extract`, whose top-level netlist named the wrong nets).
- Cause: a via stack of the CG pair's vss landed on the metal2 that led vbcas out of the CS pair's corner; the cmfb's vdd strap crossed the outn pin route on metal5; and the 435 um bias strip was placed 10 um too far east.
- Fix: vbcas is tapped 10 um off the axis, the cmfb's supplies run on metal4 under the pin routes, and the bias sits at x = 148 um. The macro passes LVS (`signoff run signoff/codina_lna.toml`).

## Supply-current spikes during the ss_cold power-up

- Failed: the ss_cold power-up of the function bench showed supply-current spikes of 5 to 12 mA every 2 to 3 ns from 0.835 to 0.91 us of the ramp (`signoff sim signoff/codina.toml function --corner ss_cold` on the previous release's core, whose deck was then rerun by hand to 1 us with every bias node saved).
- Cause: the reference pin had no path to ground until vbcg rose. The reference diode sits under the cascode whose gate is vbcg, and vbcg comes from the PMOS copies of the reference, so the bench's 100 uA charged iref to 12.7 V and the sinks' gate line vbsink to 11.8 V. Once vbcg reached about 0.57 V the cascode turned on and the reference relaxed between rb = 0 and 0.6 V with the spikes. The same deck with a 10 ps maximum step and reltol of 1e-4 gave spikes of up to 16.8 mA, and with trapezoidal integration 12.4 mA, so the relaxation belongs to the circuit, not to the integration.
- Fix: a pfet (w=10 l=0.15) from iref to rb beside the cascode, gate on vbcg, gives the reference its path while vbcg is low and is off once vbcg stands about 0.2 V above iref. In the same deck the largest step of supply current between 0.8 and 0.95 us falls from 11.6 mA to 0.024 mA, and iref peaks at 1.97 V, where the bench's ideal current source still drives it above the ramping supply. On the macro extraction (`signoff sim signoff/codina.toml function --corner ss_cold`) the largest step between 0.78 and 0.95 us is 0.025 mA, and the function row gives 19.25 dB. A diode-connected nfet in the same place held iref to 1.54 V but carried current in steady state, and took the bias cell's I1 row to 1.79 mA at ff_cold (`signoff run signoff/bias.toml`).

## Load left out of the macro's hierarchy

- Failed: the macro's hierarchical netlist had no load instance, so every bench simulated the LNA without its 2.2 kohm load while the macro's LVS, which reads the flat GDS, passed. The model row then missed at 0.62 dB at tt, with the transistor LNA 0.5 dB above the model at every code (`signoff sim signoff/codina.toml model --corner tt`).
- Cause: ext2spice leaves out of a hierarchical netlist the cells that the kit's generators drew in the same Magic session, here the load and every resistor array. The same cells, read back from their saved .mag files in a new session, were written at once. The transistor deck of the model run gave 15.86 dB at code 0 with the previous top level's load and 16.36 dB with the extracted one.
- Fix: layout/codina_lna.tcl extracts the macro in a second pass (EXTRACT in the environment) from the cells that the drawing pass saves under build/layout/mag, and tcl/netlist.tcl refuses a top level that lacks a schematic instance. The load's heads also come up to metal2 pads, on which the macro's straps land.

## Layout slips in the cmfb and bias cells

Each was found by the cell's first `signoff run signoff/CELL.toml` and mended in the drawing before the cell was used.

- cmfb, DRC: the M5 degeneration drawn at l = 0.5 um failed Magic's P+poly.1a rule (xhrpoly body under 0.35 um), because the kit's res_high_po_5p73 generator reaches 0.08 um into the body with its contacts. The resistor is l = 0.51 um in the drawing and the schematic, 100.7 ohm at tt in place of 100.2 ohm.
- cmfb, LVS: the lower compensation unit was left off vcmfb, because the generator's top-plate metal4 stops about 1 um inside the array's edge, short of the tab. The tab now reaches into the plate.
- bias, LVS: the right-hand dummy's drain riser missed the vdd rail, which stopped at the well edge, and left a floating net with one extra pfet. The rail runs past the riser.
- bias, LVS: the lone 30 um unit of xcsh did not reach its metal4 bar, since the generator draws a lone unit's top plate 1 um short of the row's pitch. The top-plate stubs reach 1.1 um down in every MIM array.
- bias, LVS: the first start-up device, an nfet drawn in the reference row, had its source on the iref track, so rb lost a device (`signoff run signoff/bias.toml`). It was replaced by the pfet of the power-up entry above, drawn at the east end of the PMOS row.


## Gain modes: outputs below the level the plan assumed

- Failed: the first cut of the load's mode switches was a pfet with its gate at vss, which the plan sized for outputs at 1.0 to 1.2 V. On the whole LNA on schematic cells the outputs sit at the diode level: 0.66 V at ss_cold, 0.87 V at ss_hot, 0.94 V at tt and 1.0 V at ff_hot (operating point at code 8). A pfet alone there is off at ss_cold and an nfet alone nearly off at ff_hot. The DDA's tail switches met the same with vbtail at 0.48 to 0.71 V.
- Cause: the output common mode follows dp through the CM loop, and dp sits a Vsg of the diode below vdd less the shift, not near 1.1 V.
- Fix: each load branch switch is a transmission gate, and each DDA tail group's gate is passed from vbtail by an nfet with a pfet pull-up to vdd (`signoff sim signoff/codina.toml ac --corner CORNER --schematic` at the five corners, and a scratch deck of one branch).

## Load testbench with its outputs at 0 V

- Failed: bench/load.sp held the outputs at 0 V through 1 Gohm, where the mode switches would be judged at a level that never occurs. A first fix that let them follow a mirror diode node through 1 Gohm sat 55 mV low at ff_hot through junction leakage.
- Fix: the outputs follow the diode level of a mirror and bias cell through 10 Mohm a side (`signoff sim signoff/load.toml load --corner ff_hot --schematic`).

## CM loop in mode 2 without tail scaling

- Failed: 40.0 deg at ss_cold, code 0, against 45 deg, with the mirror cut to 8 fixed units and the CS cascode to a quarter (scratch copies of the cells, `cmloop` on schematic cells).
- Cause: fewer output units raise the outputs' CM resistance, and the loop's unity-gain frequency rose to 94 MHz while its output pole fell.
- Fix: the DDA's tail is eight unit fingers in groups of 1, 2 and 5, switched at their gates to 3/8 and 1/8 of the mode-0 current in modes 1 and 2, which gave 73.8 deg in the same runs.

## CS split off its ratio with the outputs at a fixed level

- Failed: with a 300 um dump diode the cs_pair's split was 0.539 in mode 1 and 0.287 in mode 2 at ss_cold, and for every diode from 300 to 700 um mode 2 stayed at 0.274 or above, with the outputs held at 0.85 V (`signoff sim signoff/cs_pair.toml cs_pair --corner ss_cold --schematic`).
- Cause: the dump sits a PMOS Vsg below vdd and moves 0.6 to 1.0 V over the corners, and the cascode's output conductance at l = 0.15 turns a Vds gap between the two devices of a segment into about 3% of ratio per 0.1 V. In the LNA the outputs move with the same kind of PMOS level.
- Fix: a 600 um dump diode, and the cell's split rows hold the outputs at the level of one mirror diode unit with its shift, which the LNA's outputs follow. The splits are then 0.4885 to 0.4935 and 0.2477 to 0.2496 (`signoff run signoff/cs_pair.toml`).

## Mirror taller with the fixed units split

- Failed: with one track list for every row of the array, the fixed groups of 15, 8 and 7 units added eleven tracks a row, and the mirror grew from 146.05 to 181.25 um tall, 49,525 um2 (`signoff run signoff/mirror.toml`, figure mirror.area_um2). A metal3 sliver then formed at the edge of Cb's bottom plate.
- Cause: every group had units in every row, so every row carried every group's nets.
- Fix: each row of the map has its own track list. The 15 units and the diodes span all three rows, the 8 units and the trim groups of 2 and 8 the outer rows, the 7 units and the groups of 1 and 4 the middle one, each group's centroid on the array's centre. No row needs more than its former 41 tracks, so the cell keeps 39,907 um2, and the wiring on gp and dp rose by under 1 fF (`signoff extract signoff/mirror.toml mirror`). The groups of 8 and 7 cancel linear gradients but not second-order ones across the rows.

## Mode-0 gain lost to the load's off switches

- Failed: with transmission gates of 300 + 200 um and 150 + 100 um, the minimum gain in mode 0 fell from 16.21 to 15.56 dB at tt and from 14.74 to 14.15 dB at ff_hot (`signoff sim signoff/codina.toml ac --corner CORNER --schematic`).
- Cause: an off switch's junction capacitance hangs on each output through half of its branch, about 0.75 kohm, which makes a pole near 500 MHz in mode 0.
- Fix: gates of about a quarter of that width, their on-resistance counted in each branch's value.

## Layout slips of the gain-mode cells

Each was found by the cell's first `signoff run signoff/CELL.toml` and mended in the drawing.

- load, DRC: 40 via.4a errors where the tied decode devices had via1 on their rings with no metal1 pad under it.
- cmfb, DRC: metal3 spacing of 0.27 um between the band vias of the 1 um tail switches, whose bands sat 0.6 um apart. The band vias of narrow devices now sit 0.35 um either side of the centre.
- cmfb, LVS: the tied nfets of the decode had no riser from their rings to the vss line, so their sources reached vss only through the substrate.
- cs_pair, LVS: the decode band's vss track met the vss line through a via2 of 0.18 um, below the minimum, so no cut was written and the band's devices reached vss only through the substrate.

## CM loop margin with the bias decoupling at a quarter

- Failed: with the decoupling of vbcg, vbcs and vbcas cut from 8 to 2 MIM units each, the CM loop's margin fell from 88.95 to 86.28 deg at ff_hot and from 86.24 to 84.19 deg at ff_cold, and with 4 units on vbcas and 2 on vbcg, ss_cold fell from 59.08 to 57.42 deg (the cmloop bench's mode-0 decks on schematic cells, run by hand at the five corners with 2, 3, 4 and 8 units a line).
- Cause: the common-mode gate currents of the cascodes and the CG devices return through vbcas and vbcg. With 2 units the corner of vbcg rose from 3.3 to 12.5 MHz and that of vbcas from 4.8 to 19 MHz, towards the loop's unity gain near 48 MHz. vbcs reaches the CS gates through Rg and moved the margin by under 0.1 deg.
- Fix: vbcg and vbcas keep 4 units and vbcs 2. The margin stays within 0.5 deg of its former value at every corner (59.44 deg at ss_cold, schematic), and the bias cell is 26 um lower (`signoff run signoff/bias.toml`).

## iref pad under the sink filter's capacitor

- Failed: DRC capm.11 and capm.2b_a (MIM spacing to unrelated metal3) at the iref pin, first in the bias cell (`signoff run signoff/bias.toml --only drc`) and then at the macro's via stack on that pin (`signoff run signoff/codina_lna.toml`).
- Cause: the sink filter's four MIM units in one row cover the iref pin, about 1.4 um above it, and a metal3 pad there sits inside the 1.34 um that the MIM needs.
- Fix: the row stands 0.5 um higher, iref leaves the cell on metal4 southward, and the macro's via stack to metal3 sits 0.8 um below the pin.

## Mode-1 step off centre with quarter-width load switches

- Failed: with the load's switches at a quarter width and the branch halves at 2.05 and 5.31 um, step1 ran from -6.11 to -6.78 dB over the corners, 0.78 dB from -6 at ss_cold (`signoff sim signoff/codina.toml ac --corner CORNER --schematic`).
- Cause: branch A pulled too hard in mode 1. The mixer's 200 ohm dominates the output load, so the branches only trim the step that the mirror and the CS steering set.
- Fix: halves of 5.1 um for branch A (3.0 kohm with its switch) and 1.9 um for B (1.7 kohm). step1 then runs from -5.60 to -6.42 dB and step2 from -11.47 to -12.51 dB on schematic cells, with the mode-0 gain at 16.00 dB at tt. On the macro extraction the CI run gives -5.56 to -6.41 dB and -11.40 to -12.50 dB.

## Load's off-switch coupling after extraction

- Open: the extracted load costs mode 0 another 0.17 dB of gain at 862 MHz at tt (16.00 to 15.83 dB, the other cells on schematic, a scratch configuration with only the load extracted).
- Cause: 22 fF between the two sides of branch A's switch and 12 fF across branch B's, between the generator's full-metal fingers. Metal2 bands of 1 um in place of 2 um only took branch A's to 20.9 fF, so 2 um is kept. The gain row keeps 1.3 dB of margin at ff_hot (13.31 dB on the macro extraction in `bash .ci/run`).

## Load layout slip

- load, DRC: 0.11 um of metal2 between the output line's via2 pad and the nfet ring's riser beside it (`signoff run signoff/load.toml --only drc,lvs`). The output line stands 0.6 um from the ring line.

## CI run over 30 minutes with the gain modes

- Failed: `signoff run signoff/codina.toml` took 1,027 s for its rows alone, and the cells' and the macro's configurations, run one after another after it, would have taken the whole CI run past 30 minutes on 8 cores. A single IIP2 run at tt took 158 s against 65 s on the fourth release's macro (`signoff sim signoff/codina.toml iip2 --corner tt --samples 0`), and the 20 mismatch samples 450 s against 167 s.
- Cause: the decode gates, steering segments and switches take the simulated netlist from 110 to 229 device instances and from 813 to 1,681 capacitors. In ngspice's statistics for one IIP2 transient, device evaluation took 57 s and matrix factoring 31 s of 111 s. The IIP3 bench also runs three modes now.
- Fix: `make signoff` runs every configuration side by side and prints each log whole once all have ended, so the cells' single-threaded DRC and LVS fill the cores that the LNA's benches leave idle. Two CI runs of this release then took 1,465 and 1,374 s. KLU cut the same IIP2 run to 88 s but breaks .noise, so it is not used.

## Tester refusing fast-process parts with mismatch

- Failed: the row trim_mismatch_fast, 20 fixed-seed mismatch samples at ff_hot, lost samples 1 and 19, which the pick refused (`signoff sim signoff/codina.toml trim --corner ff_hot`, macro extraction). Their targets Rin/Rs of 0.9936 and 0.9921 lay 0.7 and 1.1 steps below code 15's ratios of 1.0079 and 1.0156, beyond the half step that the pick then allowed.
- Cause: the span N = (30 + code)/12 is not centred on the picks (tt 10, ss 8, ff 14 without mismatch, as in "Trim span at the fast process" above), and mismatch moves the target by about two codes. Without mismatch the fast target of 0.9902 lies only 0.015 above code 15's ratio.
- Fix: a target beyond the span takes the nearest end code, which is the specification's rule, and the pick refuses only missing, garbled or impossible tables. In the same run the 20 samples pick codes 11 to 15, code 15 has the least noise figure at 500 MHz at every sample, and the excess is at most 0.041 dB. Centring the span would need twelve diode units, and so a new common-centroid mirror, which was not attempted.
