# CG stack headroom

Each CG half is a stack of six elements between the rails: the sink's degeneration, the sink, the CG device, the PMOS diode, the mirror's degeneration and the mirror's supply switch. The level shift in the mirror holds the diode's gate line Vshift below its drain, so the diode runs at Vsd = Vsg - Vshift and the diode node dp sits Vshift higher than it would with a plain diode. That voltage goes first to the CG device's Vds, which sets Rin and S11 at the slow corners, and then to the sink's degeneration, which sets the sink's share of the noise figure.

The table gives the operating point at the two corners with the low supply and high resistors, at the code that the production tester picks there. The figures are printed by the ac bench in the CI run (`bash .ci/run`, `signoff run signoff/codina.toml` at ss_cold and ss_hot) on the macro extraction, with Rin from the same bench at 48 MHz. The elements sum to the 1.71 V supply within 0.1 mV.

| Element, from vss | ss_cold (-40 C), V | ss_hot (85 C), V |
|---|---|---|
| Sink degeneration, 19 units of 1.41 x 12.2 um | 0.337 | 0.359 |
| Sink Vds | 0.112 | 0.164 |
| CG device Vds | 0.187 | 0.327 |
| Diode Vsd | 0.914 | 0.692 |
| Mirror degeneration, 550 ohm | 0.097 | 0.103 |
| Mirror switch | 0.063 | 0.065 |
| Sum | 1.710 | 1.710 |

| Margin | ss_cold, V | ss_hot, V |
|---|---|---|
| Vshift | 0.284 | 0.327 |
| CG Vdsat | 0.107 | 0.146 |
| CG Vds above Vdsat | 0.080 | 0.181 |
| Sink Vdsat | 0.092 | 0.138 |
| Sink Vds above Vdsat | 0.020 | 0.026 |

The CG device keeps 0.080 V above Vdsat at ss_cold, short of the 0.1 V that the stack budget targets, and Rin there is 107.8 ohm at 48 MHz against 104.6 ohm at tt. The diode units carry 158 uA each and take about 25 mV more of Vsd, degeneration and switch drop than at 146 uA, and the 14 kohm shift hands back all but 7 mV of it. The sink is the tighter element. It keeps only 20 mV above its Vdsat at ss_cold, because the shift shrinks to 0.284 V there while the degeneration grows with the high resistors. Its output resistance then drops, which shows up as the gap between picked and cancelling code rather than as a loss of Rin.

The diode keeps 0.3 V or more of Vsd above its saturation edge at both corners, because Vshift stays well below the PMOS threshold. A larger shift would cost headroom of the DDA's tail at ff_cold, where the tail already has only 0.15 V (hand-run operating point of the schematic at ff_cold, code 10, with a 100 um CG device).
