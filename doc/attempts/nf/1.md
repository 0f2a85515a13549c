# Noise figure attempt 1: Cc of 40 pF

We raised k, the coupling divider at the CS gate, from about 0.90 to 0.95 with a Cc of 40 pF in place of 20 pF, bottom plate on the gate side. The CS channel noise falls as 1/k, so this lever acts on the largest share of F - 1 at every corner.

## Runs

A hand-run .noise and AC of the whole schematic in the board fixture at code 10, decks not kept, against a start of 5.46 dB at ff_hot, 5.03 dB at ss_hot and 4.54 dB at tt (862 MHz), with S11 at ss_cold of -8.31 dB.

| Figure | Start | Attempt 1 |
|---|---|---|
| NF at 862 MHz, ff_hot | 5.46 dB | 5.35 dB |
| NF at 862 MHz, ss_hot | 5.03 dB | 4.95 dB |
| NF at 862 MHz, tt | 4.54 dB | 4.45 dB |
| S11 at ss_cold | -8.31 dB | -8.09 dB |
| Power at tt | not recorded | not recorded |

## Result

Not kept on its own, because the larger plate put its bottom-plate capacitance on the pin and took S11 at ss_cold to within 0.09 dB of its limit. The 40 pF Cc stands in the design from attempt 3 on, which bought the pin capacitance back with a narrower M2, sink and test switch.
