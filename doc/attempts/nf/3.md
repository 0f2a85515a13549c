# Noise figure attempt 3: level shift spent on sink degeneration

The level-shifted diode (13 kohm, 0.26 V at tt) raised the diode node, and we spent that headroom on 25% more degeneration under the CG sinks, which lowers their noise share. The pin capacitance that Cc of 40 pF had added was bought back with an M2 of 950 um, a sink of 266 um and a 400 um test switch.

## Runs

`signoff sim signoff/codina.toml noise --corner CORNER` and `ac --corner ss_cold` on the schematic, each at the tester's code.

| Figure | Schematic | Extracted core |
|---|---|---|
| NF at 862 MHz, ff_hot | 5.16 dB | 5.37 dB |
| NF at 862 MHz, ss_hot | 4.84 dB | not recorded |
| NF at 862 MHz, tt | 4.45 dB | not recorded |
| S11 at ss_cold | -9.47 dB | not recorded |
| Power at tt | not recorded | not recorded |

The extracted figure comes from the second release's run on the extracted core, where the wiring of the diode node lowered its pole (doc/failures.md, Diode-node pole after extraction).

## Result

Kept. It is the base of attempts 5 to 7.
