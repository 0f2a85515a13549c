# Codina

Codina is a differential, inductorless, noise-cancelling LNA hard macro for 48 to 862 MHz on SKY130. It sits in front of the up-conversion mixer of a double-conversion terrestrial and cable TV tuner, with a 100 ohm differential source AC-coupled on the board and a 200 ohm differential load with 1 pF per side. It runs from 1.71 to 1.89 V over -40 to 85 C.

Each half has a common-gate (CG) device that sets the input match and a cascoded common-source (CS) device that senses the same input through a MIM coupling capacitor. The CG drain current enters a PMOS diode, and a mirror of ratio N copies it to the output, where it adds in phase with the CS drain current. The CG channel noise reaches the output through both paths with opposite signs and cancels when N equals k gm2 Rs, where k is the coupling divider at the CS gate. Process and mismatch move that point, so N is trimmed in production by four binary-weighted bits, N = (30 + code)/12. A common-mode loop around a differential-difference amplifier (DDA) sinks the mirror's excess current and holds the outputs at the level of the diode nodes.

The mirror's gates do not sit on the diode nodes. Each gate line hangs Vshift (0.28 V at tt) below its diode node through a 14 kohm resistor that carries 20 uA from a small sink, and a 10 pF MIM capacitor ties the two together at RF. The diode node rises by Vshift, and that voltage pays for the CG device's Vds and the sink's degeneration at the slow corners (doc/headroom.md).

```
            vdd ──────────┬──────────────────────────┬──────── vdd
                    mirror│ (12 diode + 45 units),   │
                          │ gates at dp - Vshift     │
     inp ──┬──► CG M1p ──►dp ══ N·i ══► outn ◄── M2cp ◄── CS M2p ◄── Cc ◄── inp
           │      │ gate vbcg           │  ▲           gate bias Rg, test switch to vbcs
          sink    │                     │  └── M5n (CM sink) ◄── vcmfb
           │      ▼                     │                               ▲
     inn ──┴──► CG M1n ──►dn ══ N·i ══► outp ◄── M2cn ◄── CS M2n ◄── Cc ◄── inn
                                        │                               │
                          load RL across outp,outn         DDA: (outp+outn) vs (dp+dn)
```

## Gain modes

A tuner's AGC lowers the front end's gain on strong channels before the mixer clips, through two static pins. Modes 1 and 2 scale both paths after their transconductors by a half and a quarter, so the cancelling condition holds in every mode with the code that the production trim picks in mode 0. In the mirror, the 30 fixed output units split into groups of 15, 8 and 7 (mode 1 keeps the 15, mode 2 the 8), and the trim code shifts right by one bit a step on the trim groups, so N is (15 + code/2)/12 in mode 1 and (8 + code/4)/12 in mode 2, each quotient rounded down. In the CS pair, each cascode is four segments on M2's drain, each with an output device and a dump device, and modes 1 and 2 send two and one segment to the output and the rest to a dump node held by a PMOS diode near the outputs' level. M2's current and drain voltage, and so the pin capacitance and S11, do not move. Two switched res_high_po branches in the load stand in for the output conductance of the units that are off, and the DDA's tail falls to 3/8 and 1/8 of its units, which keeps the CM loop's margin. Each block decodes the pins with a few static CMOS gates. Mode 3 acts exactly as mode 2 until the bypass attenuator exists.

| gain1 | gain0 | Mode | Fixed units | Trim groups 1, 2, 4, 8 take | CS segments to the output | Load branches |
|---|---|---|---|---|---|---|
| 0 | 0 | 0, full gain | 30 | trim0, trim1, trim2, trim3 | 4 | none |
| 0 | 1 | 1 | 15 | trim1, trim2, trim3, off | 2 | A |
| 1 | 0 | 2 | 8 | trim2, trim3, off, off | 1 | A and B |
| 1 | 1 | 3, as 2 | 8 | trim2, trim3, off, off | 1 | A and B |

A behavioural model in Verilog-A (model/codina.va, one side at one trim code, and model/codina.spice, the macro with its pins) gives the gain, noise and second- and third-order distortion at each code. The model bench fits its parameters to block simulations at each corner and holds the model to the transistor LNA at 500 MHz at all 16 codes. The model takes the gain mode as a parameter beside the code. The datasheet is doc/datasheet.md, and the long records that use the model are in doc/records.md, which were made in mode 0 on the fourth release's macro and not run again for the gain modes.

The whole macro is drawn in Magic Tcl and is 642.3 x 385 um (0.247 mm2), with its LEF abstract for the tuner chip's floorplan, every pin of which carries its direction and use. Every row of the specification is simulated on the macro's own extraction: each block extracted from its layout, and the routes between them from the extraction of the drawn macro.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 100 ohm differential source, AC-coupled on the board |
| outp, outn | out | RF output to the mixer, 200 ohm differential and 1 pF per side |
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | in | 100 uA reference current sunk by the macro, which S11 at ss_cold needs at 100 uA (it misses -8 dB with 110 uA in `signoff sim signoff/codina.toml ac --corner ss_cold`, macro extraction) |
| trim0..trim3 | in | trim code, trim3 is the MSB, high is 1 |
| test | in | high switches the CS gates to their bias, which silences the CS path |
| gain0, gain1 | in | gain mode, 2 gain1 + gain0, high is 1: 0 full gain, 1 and 2 about 6 and 12 dB lower; 3 acts as 2 until the bypass exists |

## Results

The table comes from `bash .ci/run` on a clean clone with an empty HOME (1320 s on 8 cores), which runs `signoff run signoff/codina.toml` at the five locked corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C; ff at 1.71 V and 85 C), with 20 fixed-seed mismatch samples at tt where a locked row asks for them, and 20 at ff_hot for the row trim_mismatch_fast. Every row is simulated on the macro extraction in mode 0, except the mode rows below. Every row uses the trim code that the production procedure picks for that corner or sample at 27 C and 1.8 V, except power and cm_stability, which are judged at the extreme codes, and model, which runs all 16.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain, 48 to 862 MHz | at least 12 dB | 13.31 dB | ff_hot | macro extraction | met |
| s11, 48 to 862 MHz | at most -8 dB | -8.12 dB | ss_cold | macro extraction | met |
| nf, 100 to 862 MHz | at most 4.5 dB | 5.20 dB | ff_hot | macro extraction | missed at the hot corners (ss_hot 4.96 dB, both at 862 MHz), out of reach; met at tt (4.35 dB), ss_cold and ff_cold |
| nf_stretch | at most 3.5 dB | 4.35 dB | tt | macro extraction | missed, stretch |
| trim, NF excess at 500 MHz | at most 0.2 dB | 0.103 dB | ss_cold | macro extraction | met |
| trim_mismatch | at most 0.2 dB | 0.092 dB | tt sample 12 | macro extraction | met |
| iip2 | at least +25 dBm | +44.5 dBm | tt sample 2 | macro extraction | met |
| iip3 | at least -12 dBm | +1.22 dBm | ss_hot | macro extraction | met |
| iip3_stretch | at least -8 dBm | +1.34 dBm | tt | macro extraction | met, stretch |
| power at code 15 | at most 35 mW | 33.7 mW | tt | macro extraction | met |
| cm_stability, phase margin | at least 45 deg | 56.5 deg | ss_hot | macro extraction | met |
| function_tt, gain after power-up | at least 12 dB | 18.30 dB | tt | macro extraction | met |
| function, gain after power-up | at least 12 dB | 16.43 dB | ff_hot | macro extraction | met |
| model, gain at 500 MHz against the transistors, 16 codes | at most 0.5 dB | 0.055 dB | ff_hot | model against the macro extraction | met (0.036 to 0.055 dB over the corners) |

The rows of the gain modes and the trim of fast-process samples are the project's own, in signoff/codina.toml and not locked, from the same run and netlist. The mode rows are judged at every corner with the corner's picked code.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trim_mismatch_fast, NF excess at 500 MHz, 20 samples of the fast process | at most 0.2 dB | 0.041 dB | ff_hot sample 20 | met (picks 11 to 15) |
| step1, gain of mode 1 less mode 0, the worst point over 48 to 862 MHz | -7 to -5 dB | -5.56 dB | ff_cold | met (-5.56 to -6.41 dB over the corners) |
| step2, the same for mode 2 | -13.5 to -10.5 dB | -11.40 dB | ff_cold | met (-11.40 to -12.50 dB) |
| s11_mode1, s11_mode2 | at most -8 dB | -8.16, -8.18 dB | ss_cold | met |
| nf_mode1, 100 to 862 MHz | at most 8 dB | 7.00 dB | ff_hot | met |
| nf_mode2, 100 to 862 MHz | at most 14 dB | 9.53 dB | ff_hot | met |
| iip3_mode1, iip3_mode2 | at least -12 dBm | +0.51, +0.12 dBm | ss_cold, ss_hot | met |
| cm_stability_mode1, cm_stability_mode2, codes 0 and 15 | at least 45 deg | 64.4, 62.2 deg | ss_cold | met |
| model_mode1, model_mode2, codes 0, 8 and 15 | at most 0.5 dB | 0.247, 0.163 dB | ff_cold | met |

"Macro extraction" means that each of the six blocks is simulated on Magic's extraction of its own layout, with parallel fingers joined, and that the top level comes from the drawn macro, with the six instances under their schematic names as its hierarchical extraction connects them and the routes as capacitors. signoff's own table (build/signoff/codina/spec/table.md) labels these rows "on the schematic". Each run's cells.spice holds the six blocks as netlists "extracted by the project" (229 device instances and 1,681 parasitic capacitors in all), and each deck includes the top level from build/merged/codina_lna.spice.

The open rows are listed in `signoff/pending`, and the design failures behind them in `doc/failures.md`. The noise figure misses its limit at the hot corners after seven recorded attempts (doc/attempts/nf/) and is out of reach there; at ff_hot it is 4.98 dB at 100 MHz and 5.20 dB at 862 MHz. The gain-mode cells cost mode 0 about 0.4 dB of gain at 862 MHz: `signoff sim signoff/codina.toml ac --corner ff_hot` gave 13.70 dB on the fourth release's macro with the route capacitances of this release, against 13.31 dB here. The off switches of the load's branches and the CS pair's dump devices on M2's drain load the outputs and M2's drain in mode 0. The noise figure at ff_hot is 5.20 dB, against 5.18 dB in the fourth release's CI run. All three planted faults of this configuration were caught in the run: the compensation fault by cm_stability (41.7 deg at ss_hot), the trim bit order fault by the model row (0.49 to 0.58 dB over the five corners, over the limit at three of them) and the steering fault by step1 (-7.94 to -9.03 dB). The per-device noise budget at tt and ff_hot is in `doc/noise_breakdown.md` and the rows at the crossings of the specification's ranges in `doc/crossings.md`; both were made on the macro of the fourth release and were not run again for the gain modes.

### Gain modes at typical

From the same run at tt (code 10), macro extraction. The supply current comes from the operating point of the cmloop bench at codes 0 and 15, and includes the 100 uA reference.

| Mode | Gain at 100 MHz | Gain at 862 MHz | NF, 100 to 862 MHz | S11, 48 to 862 MHz | IIP3 | Supply current, code 0 and 15 |
|---|---|---|---|---|---|---|
| 0 | 18.30 dB | 14.66 dB | 4.35 dB | -8.96 dB | +1.34 dBm | 14.2, 18.7 mA |
| 1 | 12.17 dB | 8.91 dB | 6.00 dB | -9.00 dB | +3.42 dBm | 13.5, 15.6 mA |
| 2 | 6.06 dB | 3.02 dB | 8.40 dB | -9.02 dB | +5.91 dBm | 13.2, 14.1 mA |

At the worst corner of each figure: the gain at 862 MHz is 13.31, 7.66 and 1.85 dB at ff_hot, the noise figure 5.20, 7.00 and 9.53 dB at ff_hot, and S11 -8.12, -8.16 and -8.18 dB at ss_cold in modes 0, 1 and 2. The steps are about 0.4 dB smaller at 862 MHz than at 100 MHz. In every mode the outputs sit at the diode level (0.64 V at ss_cold, 0.91 V at tt, 0.97 V at ff_hot), and the CS pair's dump sits within 45 mV of them in modes 1 and 2, from the cmloop bench's operating point at code 0. The excess current at code 0 stays positive in every mode at every corner: 0.47 to 0.90 mA in mode 0, 0.27 to 0.47 mA in mode 1 and 0.18 to 0.29 mA in mode 2.

## Layout

The files under `layout/`, one a block (`load.tcl`, `cg_pair.tcl`, `cs_pair.tcl`, `mirror.tcl`, `cmfb.tcl`, `bias.tcl`) and one for the macro (`codina_lna.tcl`), with the shared drawing procedures in `helpers.tcl` and the driver `draw.tcl`, draw the six blocks in Magic from the kit's device generators and assemble the macro from them, with every route a strap at a stated coordinate and no router. `make layout` writes one GDS a cell and the macro's LEF under `build/layout/`, then extracts the macro as a hierarchy in a second pass. Each block has its own configuration, `signoff/CELL.toml`, which runs DRC, LVS, extraction and one row on that block alone at the five corners, and `signoff/codina_lna.toml` does the same for the macro with the LEF check.

| Cell | Area | Row of its own configuration (worst in the CI run) | Matching |
|---|---|---|---|
| load | 1,617 um2 | RL between 1.7 and 2.7 kohm (2.60 kohm, ss_hot); in mode 1 between 963 and 1,605 ohm (1,499 ohm, ss_hot) and in mode 2 between 543 and 904 ohm (591 ohm, ff_cold) | RL a straight resistor, each mode branch's halves about its transmission gate |
| cg_pair | 3,050 um2 | Rin between 80 and 120 ohm, diode nodes loaded by the mirror (81.5 ohm, ff_cold) | p and n halves in mirror image |
| cs_pair | 61,468 um2 | k gm2 at least 50 mS (51.6 mS, ff_hot); output current of mode 1 and 2 against mode 0 within 0.47 to 0.53 (0.488, ff_hot) and 0.23 to 0.27 (0.248, ss_cold); I2 within 1% in every mode (0.35%, ff_hot) | p and n halves in mirror image, M2 and its cascode segments in one diffusion, the dump devices above their segments, the dump diode on the axis |
| mirror | 39,907 um2 | N at code 8 within 4% of 38/12 (3.200, ff_hot), of 19/12 in mode 1 (1.600, ff_hot) and of 10/12 in mode 2 (0.843, ff_hot) | common centroid in both dimensions, p and n interleaved, a ring of dummy units, each fixed group of 15, 8 and 7 units centred on the array |
| cmfb | 4,894 um2 | output CM within 25 mV of the diode level at 0.4 and 1.2 mA excess per side (22.6 mV, ff_hot), and in modes 1 and 2 at their smaller excess (15.5 mV, ff_hot; 10.6 mV, ff_cold) | the DDA's input pairs as a common-centroid quad, the load mirror and the M5 sinks in mirror image about the axis, each tail's unit groups spread along its row |
| bias | 30,878 um2 | I1 between 1.81 and 1.92 mA with the CG pair as load (1.912 mA, ss_hot) | the vbtail copies in one row between dummies, the sink replica beside the PMOS reference, the CS replica beside its cascode replica |
| codina_lna | 247,286 um2 | gain at 100 MHz and code 8 on its flat extraction at least 12 dB (16.15 dB, ff_hot), area at most 0.25 mm2 | |

The bias cell's decoupling of vbcg and vbcas is half of the fourth release's and that of vbcs a quarter, all in one row of MIM units, which took 26 um off the cell's height for the taller CS pair. The CM loop's margin moved by under 0.5 deg and the function and noise rows by under 0.001 dB at every corner (`signoff sim signoff/codina.toml cmloop`, `function` and `noise --corner CORNER --schematic` before and after the cut). A quarter on vbcg and vbcas as well cost the loop up to 2.7 deg at ff_hot, since the cascodes' and CG devices' common-mode gate currents return through those lines.

Every configuration passed DRC and LVS in the CI run, and the macro's LEF passed the LEF check.

### The macro

The macro is one rectangle of 642.3 x 385 um. The blocks sit in signal order from west to east about a horizontal axis, with the p half south: Cc and the CS pair at the input pins, the CG pair, the mirror, then the load on the axis between the output buses and the CM loop at the output pins. Bias sits on the south side under a channel of its own lines, which also carries gain0 and gain1 from their edge ports to the CS pair, the mirror, the load and the CM loop. vdd (metal5) and vss (metal4) run as a stacked ring 4 um wide, 2 um inside the outline, with straps into each block. The RF routes are metal5 for the outputs and the inputs over the CS pair, and metal3 for the diode nodes, and where a diode node passes under an output of its own half a vss patch on metal4 lies between them. vcmfb and vcmgate are two pins of the cmfb joined by one strap of the top cell. Pin positions are those of the LEF, with the lower left corner at (0, 0).

| Pin | Layer | Edge | Centre (um) |
|---|---|---|---|
| inp | metal3 | west | 4.5, 180.75 |
| inn | metal3 | west | 4.5, 299.25 |
| outp | metal3 | east | 637.3, 278.0 |
| outn | metal3 | east | 637.3, 202.0 |
| iref | metal3 | south | 229.52, 3.45 |
| trim3, trim2, trim1, trim0 | metal2 | south | x = 144.8, 147.8, 150.8, 153.8, y = 0.5 |
| test | metal2 | south | 156.8, 0.5 |
| gain0, gain1 | metal2 | south | x = 159.8, 162.8, y = 0.5 |
| vdd | metal5 | ring | 2 to 6 um inside each edge |
| vss | metal4 | ring | 2 to 6 um inside each edge |

Every pin of the LEF carries its direction and use, which Magic writes from the port's class and use: vdd POWER and vss GROUND, both INOUT; inp, inn and iref ANALOG INPUT; outp and outn ANALOG OUTPUT; the trim, test and gain pins SIGNAL INPUT. `tests/lef.test` reads the LEF with OpenROAD, as the tuner chip's flow will, and checks each pin's use and direction.

![macro layout](doc/codina_lna.png)

### Extraction for the benches

`make extract` writes the netlists that the LNA's benches simulate. Each block comes from `signoff extract` of its own configuration, with the parallel fingers and units of each device joined into one instance with m and mult equal to their count (`tcl/netlist.tcl`). Every parasitic capacitor is kept, and the join keeps the kit's mismatch scaling. Joined groups of the kit's fixed-width resistors are written as the generic res_high_po, because ngspice applies m to the fixed-width ones only while a generic one stands in the same netlist. The top level takes its instances and their nets from Magic's hierarchical extraction of the macro, so a wiring slip of the macro reaches the benches, and its routes from Magic's extraction of the macro flattened: every capacitor of the flat netlist less every capacitor of the leaf netlists that the benches simulate, mapped onto the top cell's nets (`tcl/netlist.tcl`). A route's capacitance to a net inside a block has no node in the top cell and goes to vss. Each RF and bias net of the hierarchical netlist then holds the capacitance of the flat extraction within 1% or 3 fF, with no negative capacitor, which `tests/netlist.test` checks on the built macro. Magic's hierarchical top cell alone held 20 to 35 fF too little on the RF nets (doc/failures.md). Magic's extraction also places about 58 fF of metal3 to metal4 capacitance in parallel with each 25 x 25 um MIM unit, which appears to count the plate overlap a second time, and it is left as extracted.

## Getting started

On a fresh machine of this project's kind (ngspice, Magic, Netgen, KLayout, OpenVAF, signoff and the SKY130 PDK under `$PDK_ROOT` come with it):

| Purpose | Command |
|---|---|
| Main job: draw and extract the macro, then every bench at the typical corner, one table | `apt-get install -y make tcl tcllib && make -j8` |
| Tests: unit tests, then the whole sign-off | `bash .ci/run` |

`make -j8` runs each bench as a job of its own and prints a bench's line as it ends. `make CORNER=ss_hot` runs the main job at another corner. `make unit` runs only the Tcl tests, two of which read the drawn macro (its LEF through OpenROAD, and its netlists), so it follows `make extract`. `make signoff` runs every configuration and fails at the end if any of them failed. `make model` compiles the Verilog-A model with OpenVAF to `build/model/codina.osdi`. Outside CI, `make records` writes `doc/records.md` from the model (about 17 minutes on 8 cores), `make datasheet` runs the ac, noise and trim benches at the five corners and writes `doc/datasheet.md` and its plots from them and from the last `make signoff`, `make noise-breakdown` writes `doc/noise_breakdown.md`, `make crossings` writes `doc/crossings.md`, and `make pictures` writes the layout PNGs in `doc/` with `$PYTHON_EXE` and its klayout module. The datasheet's plots need matplotlib for `python3` (`python3 -m pip install matplotlib`), or another interpreter given as `PLOT_PYTHON`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `signoff run signoff/codina.toml` runs every bench at every corner and sample and holds each figure to the limits in `signoff/codina.limits.toml`, which is a locked copy and is never edited here, as is `signoff/corners.toml`. `make signoff` also runs the six blocks' and the macro's own configurations. The configurations in `signoff/extra/` serve the make targets outside CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file (cg_pair, cs_pair, mirror, load, cmfb, bias) and the top level codina_lna |
| model/ | the Verilog-A model of one side (`codina.va`) and the macro built from two sides (`codina.spice`) |
| layout/ | one Magic script a block and one for the macro, the shared drawing procedures (`helpers.tcl`), the driver that draws every cell and extracts the macro (`draw.tcl`), and `png.py`, which writes a layout PNG |
| bench/ | the board fixture, the production tester, one deck per bench, and `run.tcl`, which picks the trim code before each measurement |
| tcl/ | the production trim pick (`trim.tcl`), measurement procedures (`measure.tcl`), ngspice helpers (`spice.tcl`), the join of extracted units and the macro's top level (`netlist.tcl`), the LEF's pins as OpenROAD reads them (`lef.tcl`), the noise grouping (`breakdown.tcl`) and the model's fits (`model.tcl`) |
| tests/ | tcltest files, run by `tests/all.tcl`; inputs written here are in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | the LNA's configuration, one configuration a drawn cell and one for the macro, the locked limits and corners, the pending list, and `extra/` for the targets outside CI |
| doc/ | the datasheet and its generator, the model's records and their generator, the design review table, the design failures, the stack headroom, the noise breakdown, the crossings and the PNGs |

## Benches

| Bench | Rows | What it does |
|---|---|---|
| ac | gain, s11, step1, step2, s11_mode1, s11_mode2 | AC from 48 to 862 MHz, 40 points a decade, in modes 0, 1 and 2; each step is the gain of mode 1 or 2 less mode 0's, and its figure the point of the band farthest from -6 or -12 dB; also prints Re and Im of Zin at 48, 100, 500 and 862 MHz, each element of the CG stack, the CG device's and sink's Vdsat, Vshift and the diode-node pole |
| noise | nf, nf_stretch, nf_mode1, nf_mode2 | .noise from 100 to 862 MHz in modes 0, 1 and 2; the source resistors are noiseless and the 290 K source noise is added to the input-referred noise |
| trim | trim, trim_mismatch, trim_mismatch_fast | NF at 500 MHz at all 16 codes at 27 C and 1.8 V, and at the corner's own temperature and supply; also prints `cancel_code` (least CG channel noise) and `cs_leak` |
| iip2 | iip2 | two tones at 100 and 140 MHz, -30 dBm each, product at 240 MHz, over whole periods of 50 ns |
| iip3 | iip3, iip3_stretch, iip3_mode1, iip3_mode2 | two tones at 400 and 440 MHz, -30 dBm each, the worse of the two products, over whole periods of 25 ns, in modes 0, 1 and 2 |
| power | power | transient at code 15 from a 0 V supply, mean power from 10 to 12 us |
| cmloop | cm_stability, cm_stability_mode1, cm_stability_mode2 | Tian's double injection at the break between vcmfb and the M5 gates, codes 0 and 15, in modes 0, 1 and 2; also prints the M5 current (the excess) at code 0, the CS pair's dump level and the outputs' common mode in every mode |
| function | function_tt, function | supply ramp over 1 us, then a 100 MHz tone at -30 dBm, gain once vcmfb has settled |
| model | model, model_mode1, model_mode2 | fits the model's parameters from cg_pair driving the mirror, cs_pair with its outputs held, and load and cmfb at the outputs, then runs the model and the transistor LNA in the fixture at 500 MHz at all 16 codes in mode 0 and at codes 0, 8 and 15 in modes 1 and 2, and prints the greatest gap of each mode |
| load, cg_pair, cs_pair, mirror, cmfb, bias | the cells' own rows | each cell loaded by its next stage, in its own configuration |
| codina_lna | the macro's own rows | the macro's flat extraction in the board fixture at 100 MHz and code 8 |

Every bench except power, cmloop and model first runs the production tester at 27 C and 1.8 V on the same netlist and mismatch sample, picks the code with `trim::pick`, and then measures at the corner with that code. Both runs print the CG sink's degeneration voltage at 27 C and 1.8 V, and the bench fails if the two differ.

The pick takes the code whose ratio |Gt - Gc|/|Gc| is nearest Rin/Rs, and an end code when the target lies beyond the span. It refuses only a table that is incomplete, garbled or impossible (a dead test switch, |Gc| not rising with the code). The span is not centred on the picks (10 at tt, 8 at the slow and 14 at the fast process). At the fast process without mismatch the target Rin/Rs of 0.990 lies just above code 15's ratio of 0.976 (`signoff sim signoff/codina.toml trim --corner ff_hot`, macro extraction). Over the 20 samples of trim_mismatch_fast in the CI run named under Results, the tester picks codes 11 to 15, and at 2 of them the target lies below code 15's ratio, so they take code 15.

## Planted faults

Each fault is applied to a copy by `signoff run` in the CI run named under Results. The faults of signoff/codina.toml patch the drawing, which is what the simulated netlist comes from, and are rebuilt with `make extract`.

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/cmfb_compensation.patch`, the DDA's compensation units drawn 3 um for 30 um | signoff/codina.toml | cm_stability (41.7 deg at ss_hot) |
| `tests/faults/trim_bit_order.patch`, trim bits 0 and 3 exchanged where the macro wires its trim ports to the mirror | signoff/codina.toml | model (0.49 to 0.58 dB over the corners, over the limit at three) |
| `tests/faults/gain_pin_swap.patch`, the CS pair's gain lines exchanged where they drop into the bias channel, so its steering reads mode 1 as mode 2 and mode 2 as mode 1 | signoff/codina.toml | step1 (-7.94 to -9.03 dB) |
| `tests/faults/load_label.patch`, the load's outn label on its guard ring | signoff/load.toml | LVS |
| `tests/faults/diode_route_swap.patch`, each CG drain routed to the mirror's diode strap of the other half | signoff/codina_lna.toml | LVS |
