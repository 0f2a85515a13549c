# CG stack headroom

Each CG half is a stack of six elements between the rails: the sink's degeneration, the sink, the CG device, the PMOS diode, the mirror's degeneration and the mirror's supply switch. The level shift in the mirror holds the diode's gate line Vshift below its drain, so the diode runs at Vsd = Vsg - Vshift and the diode node dp sits Vshift higher than it would with a plain diode. That voltage goes first to the CG device's Vds, which sets Rin and S11 at the slow corners, and then to the sink's degeneration, which sets the sink's share of the noise figure.

The table gives the operating point at the two corners with the low supply and high resistors, at the code that the production tester picks there. The figures are printed by the ac bench in the CI run (`bash .ci/run`, that is `signoff run signoff/codina.toml`, at ss_cold and ss_hot) on the extracted core (load, cg_pair, cs_pair and mirror extracted, cmfb and bias schematic). The elements sum to the 1.71 V supply within 0.1 mV.

| Element, from vss | ss_cold (-40 C), V | ss_hot (85 C), V |
|---|---|---|
| Sink degeneration, 19 units of 1.41 x 12.2 um | 0.337 | 0.359 |
| Sink Vds | 0.113 | 0.165 |
| CG device Vds | 0.194 | 0.334 |
| Diode Vsd | 0.919 | 0.697 |
| Mirror degeneration, 550 ohm | 0.090 | 0.095 |
| Mirror switch | 0.058 | 0.060 |
| Sum | 1.710 | 1.710 |

| Margin | ss_cold, V | ss_hot, V |
|---|---|---|
| Vshift | 0.265 | 0.305 |
| CG Vdsat | 0.106 | 0.145 |
| CG Vds above Vdsat | 0.087 | 0.189 |
| Sink Vdsat | 0.092 | 0.138 |
| Sink Vds above Vdsat | 0.021 | 0.027 |

The CG device keeps 0.087 V above Vdsat at ss_cold, just short of the 0.1 V that the stack budget targets, and Rin there is 104.5 ohm at 48 MHz against 103.4 ohm at tt. The sink is the tighter element. It keeps only 21 mV above its Vdsat at ss_cold, because the shift shrinks to 0.265 V there while the degeneration grows with the high resistors. Its output resistance then drops, which shows up as the gap between picked and cancelling code rather than as a loss of Rin.

The diode keeps 0.3 V or more of Vsd above its saturation edge at both corners, because Vshift stays well below the PMOS threshold. A larger shift would cost headroom of the DDA's tail at ff_cold, where the tail already has only 0.15 V (hand-run operating point of the schematic at ff_cold, code 10, with a 100 um CG device).
