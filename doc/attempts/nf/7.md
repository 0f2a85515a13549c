# Noise figure attempt 7: more degeneration under M5

The CM sinks M5 were given 150 ohm of degeneration in place of 100 ohm (res_high_po 5.73 x 1.36 um), on top of attempts 5 and 6, which lowers their noise current at the outputs.

## Runs

`make extract`, then `signoff sim signoff/codina.toml BENCH --corner CORNER` as in attempt 5, and `signoff run signoff/cmfb.toml` for the cmfb's own row.

| Figure | Attempts 5, 6 and 7 |
|---|---|
| NF at 862 MHz, ff_hot | 5.12 dB |
| NF at 862 MHz, ss_hot | 4.89 dB |
| NF at 862 MHz, tt | 4.29 dB |
| NF at 100 MHz, ff_hot, ss_hot, tt | 4.93, 4.54, 4.22 dB |
| S11 at ss_cold | -8.17 dB |
| Power at tt, code 15 | 33.5 mW |
| CM phase margin at ss_cold | 61.3 deg |

## Result

Not kept. The cmfb's own row failed: the output common mode sat 27.9 mV from the diode level at ff_cold against 25 mV, because M5 needs more gate drive over the larger degeneration and the DDA's finite gain turns that into offset. It gave 0.06 dB at ff_hot.
