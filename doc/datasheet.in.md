# Codina LNA datasheet

Codina is a differential, inductorless, noise-cancelling LNA hard macro for 48 to 862 MHz on SKY130. It drives the up-conversion mixer of a double-conversion terrestrial and cable TV tuner.

Each half has a common-gate (CG) device that sets the input match and a cascoded common-source (CS) device that senses the same input through a 40 pF MIM coupling capacitor. The CG drain current enters a PMOS diode, and a mirror of ratio N copies it to the output, where it adds in phase with the CS drain current. The CG channel noise reaches the output through both paths with opposite signs and cancels when N equals k gm2 Rs, where k is the coupling divider at the CS gate. Process and mismatch move that point, so N is trimmed in production by four binary-weighted bits, N = (30 + code)/12, which spans 2.50 to 3.75. The test pin switches the CS gates to their bias, which silences the CS path without moving its current.

The mirror's gates do not sit on the diode nodes. Each gate line is held Vshift below its diode node by a res_high_po carrying a small sink current, and a MIM capacitor ties the two together at RF. The diode node rises by Vshift, and that voltage pays for the CG device's Vds and the sink's degeneration at the slow corners. A common-mode loop around a differential-difference amplifier (DDA) sinks the mirror's excess current over the CS current and holds the outputs at the level of the diode nodes. The excess must stay positive at every code, or the loop opens.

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

Each half inverts, so the p input drives outn and the macro is non-inverting from (inp - inn) to (outp - outn).

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input |
| outp, outn | out | RF output to the mixer |
| vdd, vss | supply | supply and ground |
| iref | in | reference current, sunk by the macro |
| trim0..trim3 | in | trim code, binary, trim3 is the MSB, high is 1 |
| test | in | high switches the CS gates to their bias, low in operation |
| gain0, gain1 | in | gain mode, 2 gain1 + gain0, high is 1 |

The trim, test and gain pins are static CMOS levels.

## Gain modes

The tuner's AGC steps the gain down on strong channels through gain1 and gain0. Modes 1 and 2 scale both paths after their transconductors by a half and a quarter: the mirror keeps 15 or 8 of its 30 fixed units and its trim groups take the code shifted right by one or two bits, and the CS cascode sends two or one of its four segments to the output and the rest to a dump. The code that the production trim picks in mode 0 therefore keeps the noise cancelled in every mode, and the input match does not move. Mode 3 acts exactly as mode 2 until the bypass attenuator exists. Every row of the specification is judged in mode 0.

| gain1 | gain0 | Mode | Gain from mode 0 | Mirror ratio N |
|---|---|---|---|---|
| 0 | 0 | 0 | | (30 + code)/12 |
| 0 | 1 | 1 | about -6 dB | (15 + code/2)/12, rounded down |
| 1 | 0 | 2 | about -12 dB | (8 + code/4)/12, rounded down |
| 1 | 1 | 3, as 2 | about -12 dB | (8 + code/4)/12, rounded down |

The rows of the modes (steps, S11, NF, IIP3, CM margin and the model's gain error in modes 1 and 2) are the project's own, at every corner with the corner's picked code, and stand in the table below beside the specification's.

The figures of each mode come from `bash .ci/run` (`signoff run signoff/codina.toml`) on the macro extraction, at tt with its picked code 10 and at the corner where each is worst. The supply current is the operating point of the cmloop bench at codes 0 and 15 at tt, with the 100 uA reference.

| Mode | Gain at 100 MHz, tt | Gain at 862 MHz, tt and ff_hot | NF, 100 to 862 MHz, tt and ff_hot | S11, tt and ss_cold | IIP3, tt and worst | Supply current, tt, code 0 and 15 |
|---|---|---|---|---|---|---|
| 0 | 18.30 dB | 14.66, 13.31 dB | 4.35, 5.20 dB | -8.96, -8.12 dB | +1.34, +1.22 dBm (ss_hot) | 14.2, 18.7 mA |
| 1 | 12.17 dB | 8.91, 7.66 dB | 6.00, 7.00 dB | -9.00, -8.16 dB | +3.42, +0.51 dBm (ss_cold) | 13.5, 15.6 mA |
| 2 | 6.06 dB | 3.02, 1.85 dB | 8.40, 9.53 dB | -9.02, -8.18 dB | +5.91, +0.12 dBm (ss_hot) | 13.2, 14.1 mA |

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference current into iref | 100 uA, sunk. S11 at ss_cold needs it at 100 uA and misses -8 dB with it 10% high |
| Source | 100 ohm differential, AC-coupled on the board |
| Load | 200 ohm differential, 1 pF per side |

With 110 uA into iref, S11 at ss_cold is -7.24 dB, and with 90 uA it is -8.57 dB (`signoff sim signoff/codina.toml ac --corner ss_cold`, macro extraction, with the fixture's reference changed and the tester picking codes 11 and 5).

We judge the macro at five corners of process, supply and temperature. The resistors and capacitors follow the process.

| Corner | Process | vdd | Temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot | ff | 1.71 V | 85 C | low |

Every row is taken at the trim code that the production procedure picks for that corner or mismatch sample at 27 C and 1.8 V, except power and cm_stability, which are judged at the extreme codes.

## Performance

The rows come from `signoff run signoff/codina.toml`, from the six drawn cells' own configurations and from the macro's, which `bash .ci/run` runs on every landing through `make signoff`. The curves come from `signoff sim` runs of the ac, noise and trim benches, which `make datasheet` makes at the five corners.

@RUN@

The LNA rows are simulated on the macro's extraction. Each of the six blocks is Magic's capacitance-only extraction of its own layout with parallel fingers joined, and the top level comes from the drawn macro: the six instances under their schematic names as Magic's hierarchical extraction connects them, and the routes as capacitors, taken from the macro's flattened extraction less the blocks' own. signoff's own table labels these rows "on the schematic", although the decks of the run hold only extracted netlists. Each cell's own row is simulated on that cell's extracted netlist alone, loaded by its next stage, and the macro's own row on its flat extraction.

@ROWS@

Typical is the figure at tt, and for a row judged only on mismatch samples it is the mean of the samples. Worst is the figure nearest the limit, as signoff picks it.

### Unmet rows

@OPEN@

The noise figure row is open at the hot corners and stands in signoff/pending. Every device's thermal noise rises with temperature while the source stays at 290 K, and at ff_hot the low resistors also cut every degeneration drop. The CS channel noise is held near its floor by the cancelling condition N = k gm2 Rs and by the pin capacitance that S11 allows. Seven attempts on the levers that remain are recorded, one a file, under doc/attempts/nf/, and the per-device split is in the noise breakdown (doc/noise_breakdown.md). The stretch noise figure is printed and gates nothing.

Outside the five corners, the crossings of the specification's ranges are run once by `make crossings` and recorded in doc/crossings.md. There the noise figure also misses at the hot crossings, and cg_pair's Rin is above its range at the fast process with high resistors at 85 C. Both stand in signoff/pending.

### Curves

![Gain against frequency at the five corners](datasheet_gain.png)

Differential voltage gain from the input pins to the loaded outputs, macro extraction, from `signoff sim signoff/codina.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`. The legend gives the code that the tester picks at each corner, and the dashed line is the specification's limit.

![S11 against frequency at the five corners](datasheet_s11.png)

Input reflection against 100 ohm differential, macro extraction, from the same ac run.

![Noise figure against frequency at the five corners](datasheet_nf.png)

SSB noise figure from .noise with the source at 290 K, macro extraction, from `signoff sim signoff/codina.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`. The bench sweeps 39 points from 100 to 862 MHz.

## Production trim

The tester trims each part at 27 C and 1.8 V. For each of the 16 codes it measures at 100 MHz:

- the total gain Gt with test low,
- the CG gain Gc with test high,
- and, at mid code, the differential input resistance Rin.

Both gains are referred to the differential pin voltage, v(outp,outn)/v(inp,inn), because the coupling capacitors load the pins differently in the two test states. In production the gains come from S21/(1 + S11) measured in the same state. The CS gain is Gt - Gc as complex numbers, and the tester picks the code whose |Gt - Gc|/|Gc| is nearest Re(Rin)/Rs with Rs = 100 ohm, taking the lower code on a tie.

The pick is tcl/trim.tcl. It refuses a missing or duplicated code, a non-numeric or non-finite field, an |Gc| that does not rise strictly with the code, a ratio that is zero or negative, ratios that do not fall from code 0 to code 15, and an Rin outside 20 to 1000 ohm. A target beyond the measured span of ratios takes the nearest end code.

The table gives the code that the tester picks at each corner in `signoff run signoff/codina.toml` on the macro extraction. The best code has the least noise figure at 500 MHz at 27 C and 1.8 V, and the code of least CG noise is where the CG channel noise cancels best. The NF excess at the pick is the trim row. The excess at code 8 is what an untrimmed part would lose, and the drift is the noise figure at the corner's own temperature and supply less that at 27 C and 1.8 V, both at the picked code.

@TRIM_CODES@

The span is not centred on the picks. At the fast process without mismatch the target Rin/Rs is 0.990, between code 14's ratio of 0.996 and code 15's of 0.976, so the tester picks code 14 (`signoff sim signoff/codina.toml trim --corner ff_hot`, macro extraction). Mismatch moves the target by about two codes, and at 2 of the 20 fast-process samples it lies below code 15's ratio (0.994 against 1.008, and 0.992 against 1.016). The tester then takes code 15, which is the best code there.

The picked code is not the code of least CG noise. The CG sink's output resistance shunts the input node, which moves the ratio rule away from the cancelling point, and the test switch leaves part of the CS path live while test is high (the trim bench prints that share as cs_leak). The trim row holds nonetheless, because the noise figure changes slowly with the code.

![Noise figure at 500 MHz against trim code at the five corners](datasheet_nf_code.png)

Noise figure at 500 MHz against the code, macro extraction, from `signoff sim signoff/codina.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`. Solid lines are at each corner's own temperature and supply and dashed lines at 27 C and 1.8 V, where the trim row is judged. The rings mark the codes picked in `signoff run signoff/codina.toml`.

## Verilog-A model

model/codina.va is one side of the LNA at one trim code, continuous-time Verilog-A compiled by OpenVAF (`make model` writes build/model/codina.osdi). model/codina.spice joins two sides and RL into a subcircuit `codina_lna` with the pins of the macro, so a system deck can swap it for the transistors. The trim code is the parameter `code` and the gain mode the parameter `mode`, and the model is the LNA with test low. Per side,

    i_out = -(N(mode, code) * g1 * gd / (gd + gds + s*cd) + share(mode) * kgm2 / (1 + s/(2*pi*fcs))) * v

with v the pin voltage, N(mode, code) from the fixed units that the mode keeps and the mirror's four binary groups on the shifted code, share(mode) the CS cascode's share of 1, 1/2 or 1/4, cfb of the output units loading the diode node with the output swing, and the output admittance growing with N. Each path has a second- and a third-order term in v, and each block a noise current with a white and a flicker part (CS pair, sinks, CG device, diode side, fixed and trimmed output units, CM sinks). RL is a resistor with its thermal noise, with the load's mode branches in parallel in modes 1 and 2.

The model bench (`tclsh bench/model.tcl`, the bench of the model row) fits every parameter at the corner from cg_pair driving the mirror, cs_pair with its outputs held, and load and cmfb at the outputs, each loaded as in the LNA, on the same netlists as the rows. It writes them as `.model` cards to codina_parameters.spice in its run folder (build/signoff/codina.sim.model/spec/model/CORNER/ after `signoff sim signoff/codina.toml model --corner CORNER`). A deck then needs

    .control
    pre_osdi build/model/codina.osdi
    .endc
    .param code=11
    .include model/codina.spice
    .include codina_parameters.spice

The bench then runs the model and the transistor LNA in the board fixture at 500 MHz at all 16 codes in mode 0, and at codes 0, 8 and 15 in modes 1 and 2. The table gives the fitted figures and the greatest gap at each corner in `signoff run signoff/codina.toml`.

@MODEL@

The model and the transistors sit in the same board fixture, so the gap is the model's own. N at code 8 is the mirror's current ratio at RF into an output held at a fixed level, below the DC ratio of the mirror's own row (3.20 at tt in the table above), because the output units' conductance draws current of its own when the output follows the diode node. g1 is the CG drain current over the pin voltage with the diode loading the drain. At a mismatch sample each block deck draws its own sample, so a fitted sample is another instance than the transistor LNA of the same run, and the model row is judged at the corners alone. The long records that only the model can afford (IIP2 and IIP3 across the band, the noise figure against code and temperature, the gain against code) are in doc/records.md, which `make records` writes.

## Layout

The Magic scripts under layout/ (one a block, one for the macro) draw the six blocks in Magic from the kit's device generators and assemble the macro from them, with every route a strap at a stated coordinate. `make layout` writes one GDS a cell and the macro's LEF abstract (build/layout/codina_lna.lef). `signoff run signoff/CELL.toml` runs DRC, LVS and extraction on each cell and then its own row, and `signoff run signoff/codina_lna.toml` does the same for the macro with the LEF check, all in the table above.

The macro is 642.3 x 385 um (247,286 um2). The blocks sit in signal order from west to east about the horizontal axis, the p half south: Cc and the CS pair at the input pins, the CG pair, the mirror, then the load and the CM loop at the output pins, with bias on the south side under a channel of its own lines. vdd (metal5) and vss (metal4) run as a stacked ring 4 um wide, 2 um inside the outline, with straps into each block. Coordinates are those of the LEF, with the lower left corner at (0, 0).

| Pin | Layer | Edge | Centre (um) |
|---|---|---|---|
| inp | metal3 | west | 4.5, 180.75 |
| inn | metal3 | west | 4.5, 299.25 |
| outp | metal3 | east | 637.3, 278.0 |
| outn | metal3 | east | 637.3, 202.0 |
| iref | metal3 | south | 229.52, 3.45 |
| trim3, trim2, trim1, trim0 | metal2 | south | 144.8, 147.8, 150.8, 153.8 at 0.5 |
| test | metal2 | south | 156.8, 0.5 |
| gain0, gain1 | metal2 | south | 159.8, 162.8 at 0.5 |
| vdd | metal5 | ring | 2 to 6 um inside each edge |
| vss | metal4 | ring | 2 to 6 um inside each edge |

| Cell | Matching |
|---|---|
| load | RL a straight res_high_po, the two mode branches beside it, each half of a branch mirrored about its switch |
| cg_pair | p and n halves in mirror image |
| cs_pair | p and n halves in mirror image, M2 and its cascode segments in one diffusion with the dump devices above their segments, the dump diode on the axis, Cc with its bottom plate on the CS gate |
| mirror | common centroid in both dimensions, p and n units interleaved, in a ring of dummy units; each fixed group of 15, 8 and 7 units with its centroid on the array's centre |
| cmfb | the DDA's input pairs as a common-centroid quad, the load mirror and the two M5 sinks in mirror image about the axis, each tail's 1, 2 and 5 unit groups spread along one row |
| bias | the vbtail copies in one row between dummies, the sink replica beside the PMOS reference on equal degenerations, the CS replica beside its cascode replica |

The pictures show the drawn layouts as `make layout` writes them, rendered by `make pictures`.

![macro layout](codina_lna.png)

![load layout](load.png)

![cg_pair layout](cg_pair.png)

![cs_pair layout](cs_pair.png)

![mirror layout](mirror.png)

![cmfb layout](cmfb.png)

![bias layout](bias.png)
