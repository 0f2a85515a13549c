# Noise figure attempt 4: twice the mirror degeneration

The mirror's units were given 1 kohm of source degeneration in place of 550 ohm, with a 15 kohm shift to pay for the extra drop, on top of attempt 3. More degeneration lowers the mirror's noise current per unit.

## Runs

A hand-run .noise and AC of the whole schematic in the board fixture at the tester's code, decks not kept.

| Figure | Attempt 4 |
|---|---|
| NF at 862 MHz, ff_hot | 5.09 dB |
| NF at 862 MHz, ss_hot | 4.77 dB |
| NF at 862 MHz, tt | 4.33 dB |
| S11 at ss_cold | -8.79 dB |
| Power at tt | not recorded |

Narrower mirror units (6 um) with an 18 kohm shift gave 5.25 dB at ff_hot.

## Result

Not kept. The CG device lost 25 mV of Vds, which cost 0.68 dB of S11 at ss_cold against attempt 3, and the extra degeneration lowers the diode-node pole as well, which the extraction then lowers further.
