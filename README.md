# Codina

Codina is a differential, inductorless, noise-cancelling LNA hard macro for 48 to 862 MHz on SKY130. It sits in front of the up-conversion mixer of a double-conversion terrestrial and cable TV tuner, with a 100 ohm differential source AC-coupled on the board and a 200 ohm differential load with 1 pF per side. It runs from 1.71 to 1.89 V over -40 to 85 C.

Each half has a common-gate (CG) device that sets the input match and a cascoded common-source (CS) device that senses the same input through a MIM coupling capacitor. The CG drain current enters a PMOS diode, and a mirror of ratio N copies it to the output, where it adds in phase with the CS drain current. The CG channel noise reaches the output through both paths with opposite signs and cancels when N equals k gm2 Rs, where k is the coupling divider at the CS gate. Process and mismatch move that point, so N is trimmed in production by four binary-weighted bits, N = (30 + code)/13. A common-mode loop around a differential-difference amplifier (DDA) sinks the mirror's excess current and holds the outputs at the level of the diode nodes.

```
            vdd ──────────┬──────────────────────────┬──────── vdd
                    mirror│ (13 diode + 45 units)    │
     inp ──┬──► CG M1p ──►dp ══ N·i ══► outn ◄── M2cp ◄── CS M2p ◄── Cc ◄── inp
           │      │ gate vbcg           │  ▲           gate bias Rg, test switch to vbcs
          sink    │                     │  └── M5n (CM sink) ◄── vcmfb
           │      ▼                     │                               ▲
     inn ──┴──► CG M1n ──►dn ══ N·i ══► outp ◄── M2cn ◄── CS M2n ◄── Cc ◄── inn
                                        │                               │
                          load RL across outp,outn         DDA: (outp+outn) vs (dp+dn)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 100 ohm differential source, AC-coupled on the board |
| outp, outn | out | RF output to the mixer, 200 ohm differential and 1 pF per side |
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | in | 100 uA reference current sunk by the macro |
| trim0..trim3 | in | trim code, trim3 is the MSB, high is 1 |
| test | in | high switches the CS gates to their bias, which silences the CS path |

## Results

The table comes from `signoff run signoff/codina.toml` (the CI run) at the four locked corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C), with 20 fixed-seed mismatch samples at tt where a row asks for them. Every figure is simulated on the schematic, with junction areas and estimated wire loads. Every row uses the trim code that the production procedure picks for that corner or sample at 27 C and 1.8 V.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain, 48 to 862 MHz | at least 12 dB | 13.70 dB | ss_hot | met |
| s11, 48 to 862 MHz | at most -8 dB | -4.38 dB | ss_cold | missed (tt -9.19 dB) |
| nf, 100 to 862 MHz | at most 4.5 dB | 5.06 dB | ss_hot | missed (tt 4.52 dB) |
| nf_stretch | at most 3.5 dB | 4.52 dB | tt | missed, stretch |
| trim, NF excess at 500 MHz | at most 0.2 dB | 0.057 dB | tt | met |
| trim_mismatch | at most 0.2 dB | 0.097 dB | tt sample 14 | met |
| iip2 | at least +25 dBm | +42.4 dBm | tt sample 12 | met |
| iip3 | at least -12 dBm | -4.84 dBm | ss_cold | met |
| iip3_stretch | at least -8 dBm | +2.70 dBm | tt | met, stretch |
| power at code 15 | at most 35 mW | 31.1 mW | tt | met |
| cm_stability, phase margin | at least 45 deg | 53.0 deg | ss_cold | met |
| function_tt, gain after power-up | at least 12 dB | 17.75 dB | tt | met |
| function, gain after power-up | at least 12 dB | 16.05 dB | ss_hot | met |
| model | at most 0.5 dB | | | not built |

The open rows and the parts not yet built are listed in `signoff/pending`, and the design failures behind them in `doc/failures.md`. The core is not drawn yet, so no figure comes from an extracted layout.

## Getting started

On a fresh machine of this project's kind (ngspice, signoff and the SKY130 PDK under `$PDK_ROOT` come with it):

| Purpose | Command |
|---|---|
| Main job: every bench at the typical corner, one table | `apt-get install -y make tcl tcllib && make` |
| Tests: unit tests, then the whole sign-off | `bash .ci/run` |

`make CORNER=ss_hot` runs the main job at another corner. `make unit` runs only the Tcl tests, and `make signoff` only the sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `signoff run signoff/codina.toml` runs every bench at every corner and sample and holds each figure to the limits in `signoff/codina.limits.toml`, which is a locked copy and is never edited here. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file (cg_pair, cs_pair, mirror, load, cmfb, bias) and the top level codina_lna |
| bench/ | the board fixture, the production tester, one deck per bench, and `run.tcl`, which picks the trim code before each measurement |
| tcl/ | the production trim pick (`trim.tcl`), measurement procedures (`measure.tcl`) and ngspice helpers (`spice.tcl`) |
| tests/ | tcltest files, run by `tests/all.tcl`; inputs written here are in `tests/cases/` |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| doc/ | the design review table and the design failures |

## Benches

| Bench | Rows | What it does |
|---|---|---|
| ac | gain, s11 | AC from 48 to 862 MHz, 40 points a decade |
| noise | nf, nf_stretch | .noise from 100 to 862 MHz; the source resistors are noiseless and the 290 K source noise is added to the input-referred noise |
| trim | trim, trim_mismatch | NF at 500 MHz at all 16 codes at 27 C and 1.8 V, and at the corner's own temperature and supply; also prints `cancel_code` (least CG channel noise) and `cs_leak` |
| iip2 | iip2 | two tones at 100 and 140 MHz, -30 dBm each, product at 240 MHz, over whole periods of 50 ns |
| iip3 | iip3, iip3_stretch | two tones at 400 and 440 MHz, -30 dBm each, the worse of the two products, over whole periods of 25 ns |
| power | power | transient at code 15 from a 0 V supply, mean power from 10 to 12 us |
| cmloop | cm_stability | Tian's double injection at the break between vcmfb and the M5 gates, codes 0 and 15; also prints the M5 current at code 0 |
| function | function_tt, function | supply ramp over 1 us, then a 100 MHz tone at -30 dBm, gain once vcmfb has settled |

Every bench except power and cmloop first runs the production tester at 27 C and 1.8 V on the same netlist and mismatch sample, picks the code with `trim::pick`, and then measures at the corner with that code. Both runs print the CG sink's degeneration voltage at 27 C and 1.8 V, and the bench fails if the two differ.
