# Noise figure attempt 2: longer CS device

We tried to lower gamma of the CS device with an M2 of L = 0.18 um in place of 0.15 um, at the same width, with Cc at 40 pF from attempt 1.

## Runs

A hand-run .noise and AC of the whole schematic in the board fixture at code 10, decks not kept, from the same start as attempt 1.

| Figure | Attempt 2 |
|---|---|
| NF at 862 MHz, ff_hot | 5.55 dB |
| NF at 862 MHz, ss_hot | 5.23 dB |
| NF at 862 MHz, tt | 4.67 dB |
| S11 at ss_cold | -7.89 dB |
| Power at tt | not recorded |

L = 0.22 um was worse again.

## Result

Not kept. The gate area grows faster than gamma falls, so the pin capacitance costs more in noise and S11 than the lower gamma returns.
