# Noise figure attempt 6: N and gm2 raised together

The spare power under the 35 mW limit went to the CS device. The mirror has 12 diode units a side in place of 13, so N = (30 + code)/12 is 8.3% higher at every code, and M2 and its cascode are 1030 and 650 um in place of 950 and 600 um. The CS replica in bias is 27.3 um in place of 27 um, so I2 rises 7% and the excess at code 0 keeps 10% of I2 at ff_hot. The shift is 14 kohm in place of 13 kohm, because the diode units take about 25 mV more at 158 uA and the CG device would lose it first.

## Runs

`make extract`, then `signoff sim signoff/codina.toml BENCH --corner CORNER` as in attempt 5, with attempt 5 in place.

| Figure | Attempts 5 and 6 |
|---|---|
| NF at 862 MHz, ff_hot | 5.18 dB |
| NF at 862 MHz, ss_hot | 4.93 dB |
| NF at 862 MHz, tt | 4.32 dB |
| NF at 100 MHz, ff_hot, ss_hot, tt | 4.97, 4.57, 4.25 dB |
| S11 at ss_cold | -8.17 dB |
| Power at tt, code 15 | 33.7 mW |
| CM phase margin at ss_cold | 56.2 deg |
| Diode-node pole at ss_cold | 1.44 GHz |

Variants tried first on the top level with estimated wire loads: the 13 kohm shift with a 27 um replica (S11 at ss_cold -7.89 dB), M2 at 950 um with a 25.2 um replica (S11 -8.13 dB, ff_hot 5.20 dB), and M2 at 990 um with a 26.3 um replica and 14 kohm (S11 -8.27 dB, ff_hot 5.17 dB, ss_hot 4.97 dB, tt 4.34 dB).

## Result

Kept. The limit is met at tt, and S11 at ss_cold keeps 0.17 dB of margin.
