# currentsteer-mixer datasheet

The macro downconverts a 2.40 GHz RF input to a 20 MHz differential IF. An LO limiter squares the LO and drives a switching quad of npn13G2 through MIM coupling. A degenerated npn13G2 pair converts the RF voltage to current, and PMOS bleed sources inject 65% of that current at its collectors, so the quad and its rppd loads carry only 0.7 mA a side. A folded-cascode OTA with resistive feedback drives the IF pins. A bias bank fed from IREF biases every block and powers it down, and a small sequencer on a 40 MHz clock wakes the macro up.

Every figure below was simulated in ngspice with the kit's models, and each says whether it comes from the extracted core or the schematic. None is from the real-number model yet.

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

READY rises about 1.34 us after PD falls (mixer bench, typical: READY at 1.54 us with PD falling at 0.2 us). PD high takes every enable, SHORT and READY down at once. While SHORT is high a switch across the IF amplifier's summing nodes takes away its differential input and feedback, and a 60u NMOS holds IFP and IFN together. The differential IF inside the SHORT window is 0.012 of its settled value at typical (mixer bench, CI run of commit d082134). The output common mode rises to about 2.9 V for some 50 ns as the tail current starts.

## Performance

Every figure is from the CI run of commit d082134 (23 Dec 2026), with the drawn mixer_core extracted (capacitance only) in the whole circuit and the other blocks as schematics with estimated wire loads, unless its source says otherwise. None comes from the real-number model, which is not built yet.

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| Conversion gain | -30 dBm at 2.40 GHz, LO -10 dBm at 2.38 GHz, through wake-up | at least 12 dB | 17.68 dB | 17.92 dB | 16.97 dB | extracted core, mixer bench |
| Conversion gain | the same, static enables | at least 12 dB | 17.72 dB | 17.96 dB | 17.00 dB | extracted core, gain bench (core configuration) |
| Conversion gain | slow process, 3.0 V, 125 C | at least 12 dB | | 16.89 dB | | extracted core, gain bench |
| IIP3 | two tones at 2.400 and 2.405 GHz, -30 dBm each, worse IM3 product | at least -8 dBm | -2.40 dBm | -2.45 dBm | -2.96 dBm | extracted core, twotone bench |
| Active power | 3.3 V | at most 45 mW | 36.6 mW | | | extracted core, mixer bench |
| Gain and common mode 2 us after PD falls | against the settled values | 1 dB, 20 mV | under 0.001 dB and 0.002 mV at every corner | | | extracted core, mixer bench |
| IF inside the SHORT window | over the settled IF | at most 0.1 | 0.012 | 0.010 | 0.014 | extracted core, mixer bench |
| Supply rejection | 50 mV peak at 20 MHz on VCC, worst of 20 mismatch samples | at most 0.9 mV | 0.53 mV | | | extracted core, supply bench |
| Power-down current | 3.6 V, 125 C, VCC and DVDD, CLK running | at most 2 uA | | | 1.69 uA | extracted core and the routed sequencer's cells, pdcur bench (`signoff sim`, 23 Dec 2026) |
| Largest HBT VCE | 3.6 V, power-down, wake-up, RF up to -10 dBm | at most 1.5 V | 1.39 V | 1.44 V | 1.31 V | extracted core, headroom bench |
| gm pair VCE at -10 dBm | 3.6 V, static enables, worst of 10 mismatch samples | at most 1.5 V | | 1.46 V | | extracted core, gain bench |
| Differential loop phase margin | SHORT released | at least 55 deg | 74.6 deg | 74.9 deg | 76.0 deg | extracted core, loop bench |
| Differential loop gain | SHORT asserted, largest at any frequency | at most -6 dB | -36.3 dB | -35.6 dB | -37.0 dB | extracted core, loop bench |
| CMFB loop phase margin | SHORT released / asserted | at least 45 deg | 62.0 / 62.1 deg | 59.1 / 59.6 deg | 60.1 / 59.8 deg | extracted core, loop bench |
| Sequencer setup and hold slack | 40 MHz, slow and fast Liberty, 5% derate | at least 0 ns | 19.07 / 0.126 ns | | | flow bench (`signoff sim`, 23 Dec 2026) |
| Sequencer routing violations | detailed routing | 0 | 0 | | | flow bench (`signoff sim`, 23 Dec 2026) |
| DSB noise figure | estimate, see below | at most 14 dB (stretch) | 11.20 dB | 11.04 dB | 11.61 dB | schematic estimate, noise bench (`signoff sim --schematic`) |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. Two parts are added as noise factors. The first is the IF noise at 20 MHz with the quad held at its switching point, referred to the source through the conversion gain of both sidebands. The second is the RF stage's own noise (gm pair, degeneration, base resistors, bleed sources, clamps and keep-alive sinks), taken at 2.40 GHz with the quad steered and referred to the source EMF. Noise folded from the LO harmonics is left out. The bench names the RF stage's devices as in the schematic, so it does not run on the extracted core, and the figure above is the schematic's.

The IIP3 row of the specification is judged on the real-number model, which is not built yet; the transistor figure above will stand beside the model's. The power-down figure includes the routed sequencer's cells on DVDD, which draw 2.52 uA of it, so that row is not met. Without them the CI run of commit d082134 gave 0.19 uA. doc/crossings.md records the shortest bench of each block at eight crossed corners, from an earlier commit (de6781b) with the schematic core.

![mixer_core layout](layout.png)

![IF output through wake-up](wakeup.png)
