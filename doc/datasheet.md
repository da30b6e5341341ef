# currentsteer-mixer datasheet

The macro downconverts a 2.40 GHz RF input to a 20 MHz differential IF. An LO limiter squares the LO and drives a switching quad of npn13G2 through MIM coupling. A degenerated npn13G2 pair converts the RF voltage to current, and PMOS bleed sources inject 65% of that current at its collectors, so the quad and its rppd loads carry only 0.7 mA a side. A folded-cascode OTA with resistive feedback drives the IF pins. A bias bank fed from IREF biases every block and powers it down, and a small sequencer on a 40 MHz clock wakes the macro up.

Every figure below is from the transistor schematics with estimated wire loads, simulated in ngspice with the kit's models, except the conversion gain with the extracted core, which has its own table. None is from the real-number model yet.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | substrate and ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the sequencer and the level-shifter inputs |
| RFP, RFN | input | AC coupled | RF, from a 100 ohm differential source |
| LOP, LON | input | AC coupled | LO, from a 100 ohm differential source, -10 dBm |
| IFP, IFN | output | common mode about VCC - 1.4 V | differential IF, each loaded by up to 2 pF and 10 kohm to VSS |
| IREF | input | about 0.9 V | 50 uA reference current into the macro |
| PD | input | DVDD logic | high powers the macro down at once; must be high until VCC, DVDD and CLK are valid |
| CLK | input | DVDD logic | 40 MHz clock |
| READY | output | DVDD logic | high once the wake-up sequence has ended |

The sequencer has no power-on reset. PD high is its only reset, so the chip must hold PD high while the supplies and the clock come up.

## Wake-up

| Step | Time after PD falls | What happens |
|---|---|---|
| bias_en | 2 clock edges, under 75 ns | bias references, base bias strings, LO limiter and IF amplifier start; the core pull-ups release and 0.1 mA keep-alive sinks bias the quad and the gm pair |
| load_en, SHORT | 4 clocks later | tail and bleed currents start; IFP and IFN are shorted |
| READY | 48 clocks later | SHORT is released |

READY rises about 1.34 us after PD falls (mixer bench, typical: READY at 1.54 us with PD falling at 0.2 us). PD high takes every enable, SHORT and READY down at once. While SHORT is high a switch across the IF amplifier's summing nodes takes away its differential input and feedback, and a 60u NMOS holds IFP and IFN together. The differential IF inside the SHORT window is 0.012 of its settled value, or -38.5 dB (mixer deck cut to 1.6 us, typical). The output common mode rises to about 2.9 V for some 50 ns as the tail current starts.

## Performance

Figures are from the CI sign-off run of commit 4fc5cdc, except the rows with SHORT high and the noise figure, which come from `signoff sim signoff/mixer.toml loop` and `noise` at the three corners after the IF short and the noise estimate were changed (23 Dec 2026).

| Figure | Condition | Specification | Simulated | Source |
|---|---|---|---|---|
| Conversion gain | -30 dBm at 2.40 GHz, LO -10 dBm at 2.38 GHz, every corner | at least 12 dB | 16.30 to 17.26 dB | schematic, mixer bench |
| Active power | 3.3 V, typical | at most 45 mW | 36.6 mW | schematic, mixer bench |
| Gain and common mode 2 us after PD falls | every corner, against the settled values | 1 dB, 20 mV | under 0.001 dB, under 0.001 mV | schematic, mixer bench |
| Supply rejection | 50 mV peak at 20 MHz on VCC, worst of 20 mismatch samples | at most 0.9 mV | 0.76 mV | schematic, supply bench |
| Power-down current | 3.6 V, 125 C, fast, VCC and DVDD | at most 2 uA | 0.20 uA | schematic, pdcur bench |
| Largest HBT VCE | 3.6 V, power-down, wake-up, RF up to -10 dBm | at most 1.5 V | 1.41 V | schematic, headroom bench |
| Differential loop phase margin | every corner | at least 55 deg | 75.0 to 76.3 deg | schematic, loop bench |
| CMFB loop phase margin | every corner | at least 45 deg | 59.0 to 62.0 deg | schematic, loop bench |
| Differential loop gain with SHORT high | every corner | at most -6 dB | -37.0 to -35.7 dB | schematic, loop bench |
| CMFB loop phase margin with SHORT high | every corner | at least 45 deg | 59.6 to 62.1 deg | schematic, loop bench |
| DSB noise figure | quad at its switching point plus the RF stage at 2.40 GHz with the quad steered | at most 14 dB (stretch) | 11.0 to 11.6 dB | schematic estimate, noise bench |
| LO amplitude at the quad bases | -10 dBm LO, typical | 0.3 to 0.45 V peak | 0.38 V | schematic, mixer bench |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. Two parts are added as noise factors. The first is the IF noise at 20 MHz with the quad held at its switching point, where the gm pair and bleed noise cancel as common mode, referred to the source through the conversion gain of both sidebands. The second is the RF stage's own noise (gm pair, degeneration, base resistors, bleed sources, clamps and keep-alive sinks), taken at 2.40 GHz with the quad steered and referred to the source EMF, where the source shunts the base resistors as it does in use. At typical the first gives 9.8 dB and the second 6.6 dB alone, 11.2 dB together. Noise folded from the LO harmonics is left out.

The locked corners cross the specification's ranges along one diagonal only. doc/crossings.md records the shortest bench of each block at eight further crossings (slow and fast process at the opposite ends of supply and temperature, and the MOS against the passives and HBTs), where every figure with a row meets it.

The DVDD current of the routed sequencer is not in the power-down figure yet, because the sequencer has not been through the flow. The model-based rows (IIP3, model agreement) are not built yet.

The DVDD current of the routed sequencer is not in the power-down figure yet, because the sequencer has not been through the flow. The model-based rows (IIP3, model agreement) are not built yet, and the IIP3 of the transistors is in the extracted-core table below.

The figures below have the extracted mixer_core in the whole circuit, with the other blocks still schematic. The conversion gain is from `signoff run signoff/core.toml` (gain bench), and the IIP3 from `signoff sim signoff/mixer.toml twotone` at each corner, both on 23 Dec 2026.

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| Conversion gain | -30 dBm at 2.40 GHz, LO -10 dBm at 2.38 GHz, static enables | at least 12 dB | 17.77 dB | 18.07 dB | 17.03 dB | extracted core, gain bench |
| IIP3 | two tones at 2.400 and 2.405 GHz, -30 dBm each, worse IM3 product | at least -8 dBm | -1.52 dBm | -0.65 dBm | -2.61 dBm | extracted core, two-tone bench |

Since that CI run the quad-emitter clamps have their n-well on VCC and are 120u instead of 160u, which the figures above do not include yet. Single `signoff sim` runs of the short benches on the schematic after the change (23 Dec 2026) gave:

| Figure | Condition | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| IIP3, transistors | two tones at 2.400 and 2.405 GHz, -30 dBm available each, worse IM3 product | at least -8 dBm (project row at the specification's limit) | -2.59 dBm | -2.47 dBm | -3.18 dBm | schematic, twotone bench |
| Conversion gain | two-tone bench, 2.400 GHz tone | | 17.61 dB | 17.87 dB | 16.86 dB | schematic, twotone bench |
| Conversion gain | -30 dBm, static enables | | 17.63 dB | | | schematic, gain bench |
| Peak gm pair VCE | RF at -10 dBm, 3.6 V | at most 1.5 V | 1.407 V | 1.467 V | 1.314 V | schematic, headroom bench |

The specification's IIP3 row is judged on the real-number model, and the transistor figure stands beside it once the model is built.

![IF output through wake-up](wakeup.png)
