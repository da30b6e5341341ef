# currentsteer-mixer datasheet

The macro downconverts a 2.40 GHz RF input to a 20 MHz differential IF. An LO limiter squares the LO and drives a switching quad of npn13G2 through MIM coupling. A degenerated npn13G2 pair converts the RF voltage to current, and PMOS bleed sources inject 65% of that current at its collectors, so the quad and its rppd loads carry only 0.7 mA a side. A folded-cascode OTA with resistive feedback drives the IF pins. A bias bank fed from IREF biases every block and powers it down, and a small sequencer on a 40 MHz clock wakes the macro up.

Each figure below names its source: the extracted layout (the drawn mixer_core, capacitance only, with the other blocks as schematics with estimated wire loads), the schematic, or the real-number model. Unless a line says otherwise, a figure comes from the CI run of commit 25da812 (26 Dec 2026, `make test` through `.ci/run` on a fresh clone), in which every LO is a sine at its available power (0.283 V peak EMF differential at -10 dBm), every row was met and all four planted faults were caught (README, results). The records (the crossed corners, the LO range, the temperature points, the gain at -15 and -10 dBm, the model's parameter files and `make sweeps`) were run on the circuit of 2eb1c45, at commits d9702ef to f292ff3; it differs from the circuit of 25da812 only by two PMOS pull-ups that hold two emitters of the clamp reference at VCC in power-down (design notes, "Operating points that rest on rounding"). Of the records, only the model's parameter files were made again on the new circuit (`make model-params` at b44e981, which moved them in the sixth digit), and the others were not rerun. The wake-up plot is read from the CI run.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | substrate and ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the sequencer and the level-shifter inputs |
| RFP, RFN | input | AC coupled | RF, from a 100 ohm differential source |
| LOP, LON | input | AC coupled | LO, from a 100 ohm differential source, -10 dBm |
| IFP, IFN | output | common mode about VCC - 1.4 V | differential IF, each loaded by 2 pF and 10 kohm to VSS |
| IREF | input | about 0.9 V | 50 uA reference current into the macro |
| PD | input | DVDD logic | high powers the macro down at once; must be high until VCC, DVDD and CLK are valid |
| CLK | input | DVDD logic | 40 MHz clock, may keep running in power-down |
| READY | output | DVDD logic | high once the wake-up sequence has ended |

The loop margins hold with this load. With a lighter load the CMFB loop's phase margin falls below 45 degrees.

The sequencer has no power-on reset. PD high is its only reset, so the chip must hold PD high while the supplies and the clock come up.

## Wake-up

| Step | Time after PD falls | What happens |
|---|---|---|
| bias_en | 2 clock edges, under 75 ns | bias references, base bias strings, LO limiter and IF amplifier start; the core pull-ups release and 0.1 mA keep-alive sinks bias the quad and the gm pair |
| load_en, SHORT | 4 clocks later | tail and bleed currents start; IFP and IFN are shorted |
| READY | 48 clocks later, on the 54th clock edge after PD falls | SHORT is released |

READY rises about 1.34 us after PD falls. PD high takes every enable, SHORT and READY down at once, and a new PD fall restarts the sequence from the start. While SHORT is high a switch across the IF amplifier's summing nodes takes away its differential input and feedback, and a 60u NMOS holds IFP and IFN together. In power-down PD also holds the clock gate's own clock input, so the clock may keep running. The logic bench checks these steps in clocks, with PD raised mid-wake, the clock stopped and restarted, and PD glitches shorter than a clock, around the real-number model.

![IF output through wake-up](wakeup.png)

The plot shows the differential IF amplitude at 20 MHz and the output common mode of each 50 ns window, stepped by 5 ns, in the mixer bench at typical with the extracted core (the CI run of 25da812, reduced by `make wakeup` to doc/data/wakeup.csv).

## Performance

The columns are the three corners of sign-off: typical is tt at 3.3 V and 27 C, slow is ss MOS with slow resistors, capacitors and HBT at 3.0 V and -40 C, and fast is ff with fast passives and HBT at 3.6 V and 125 C. A condition of 3.6 V or 125 C in a row replaces the corner's own.

### Conversion gain

| Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|
| -30 dBm at 2.40 GHz to 20 MHz, LO -10 dBm at 2.38 GHz, through wake-up | at least 12 dB | 17.69 dB | 18.01 dB | 17.00 dB | extracted layout, mixer bench |
| the same, static enables | at least 12 dB | 17.71 dB | 17.97 dB | 17.01 dB | extracted layout, gain bench (core configuration) |
| the same, model bench's own transistor run | | 17.71 dB | 17.97 dB | 17.01 dB | extracted layout, model bench |
| the same, real-number model | within 1 dB of the transistors | 17.68 dB | 17.95 dB | 16.98 dB | model, model bench |
| slow process, 3.0 V, 125 C | at least 12 dB | | 16.56 dB | | extracted layout, gain bench |
| gain error 2 us after PD falls | at most 1 dB | 0.0002 dB | 0.0007 dB | 0.00003 dB | extracted layout, mixer bench |

Against temperature at the typical process and 3.3 V, the gain bench gives 18.12 dB at -40 C, 17.71 dB at 27 C and 17.00 dB at 125 C (extracted layout, `signoff sim signoff/core.toml gain --corner typical --at temp=-40` and `--at temp=125` at commit f292ff3, whose circuit is that of 2eb1c45, and the CI run for 27 C).

Against LO power, `make lo-range` (commit f292ff3, extracted layout, static enables, a sine LO at its available power) swept the LO from -16 to -4 dBm in 3 dB steps at the three corners; doc/lo_range.md holds every point. The gain moves by at most 0.06 dB over the sweep at any corner, and the limiter holds the LO at the quad bases between 0.359 and 0.411 V differential peak. With 3.6 V and RF at -10 dBm the largest HBT collector-emitter voltage is 1.363 V at typical, 1.420 V at slow and 1.296 V at fast, in the gm pair, and moves by at most 1 mV with the LO power.

**LO range: -16 to -4 dBm at every corner**, over which the gain stays within 1 dB of its -10 dBm value (it moves by at most 0.06 dB) and every HBT VCE stays under 1.5 V at 3.6 V (1.420 V at slow). The LO is a sine from a 100 ohm differential source, and its power is the available power EMF^2/(8 x 100 ohm), 0.283 V peak EMF at -10 dBm (`make lo-range` at commit f292ff3, doc/lo_range.md). The earlier record drove a 0.2 V trapezoid labelled -10 dBm, which is about 0.9 dB less, and its fast point at -4 dBm had stopped with "timestep too small". On the sine that point runs.

### Linearity

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| IIP3 | two tones at 2.400 and 2.405 GHz, -30 dBm each, worse IM3 product | at least -8 dBm (-3 dBm stretch) | -1.85 dBm | -2.25 dBm | -2.36 dBm | model, model bench |
| IIP3 | the same | at least -8 dBm (project row) | -2.40 dBm | -2.73 dBm | -2.93 dBm | extracted layout, model bench's two-tone core run |
| Input 1 dB compression | single tone, against the gain at -40 dBm, on the model sweep's input scale (about 0.2 dB below the benches') | | -13.2 dBm | -13.5 dBm | -13.3 dBm | model, `make sweeps` at commit 2eb1c45 |
| Gain at -15 and -10 dBm | single tone, typical process, 125 C | | 16.51 and 14.88 dB (17.00 dB at -30 dBm) | | | extracted layout, gain bench (`signoff sim signoff/core.toml gain --corner typical --at temp=125 --at rf_emf=0.159` and `rf_emf=0.283` at commit f292ff3) |
| Gain at -10 dBm | single tone, static enables | | 15.37 dB | 15.45 dB | 14.69 dB | extracted layout, model bench's own transistor run |
| the same, real-number model with the soft limit | | within 1 dB of the transistors (project row) | 15.34 dB | 15.43 dB | 14.66 dB | model, model bench |

The model takes the transconductor's gm and its third-order term from a two-tone run of the RF stage as loaded, at 2.4 GHz with the LO running, at each corner. Its IIP3 reads 0.5 to 0.6 dB above the transistors' (whose two-tone run holds a 5 ps step, design notes), within the 1 dB that the model may be optimistic. The signal current into the quad passes a soft limit whose limit current is fitted to a single-tone transistor run at -10 dBm at each corner, because the bleed cascode gives up current as the quad-emitter node rises and the quad carries more than its standing current. The model's gain at -10 dBm is then within 0.05 dB of the transistors' at every corner, and the limit moved its IIP3 by at most 0.003 dB.

The compression point in the table and the plot below come from `make sweeps` at commit 2eb1c45, on the parameter files of `make model-params` at d9702ef, which hold the fitted limit current. The model gives 15.18 dB at -10 dBm at typical on the sweep's input scale.

![Model conversion gain against RF power](model_compression.png)

The plot is drawn from doc/data/model_sweeps.csv of `make sweeps` at commit 2eb1c45.

### Input, IF and noise

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| RF input impedance, differential | 2.40 GHz, quad steered, small signal | | 1116 - j1760 ohm | 1063 - j1820 ohm | 1153 - j1683 ohm | extracted layout, noise bench |
| IF bandwidth, collectors to IF pins | -3 dB, SHORT released, 2 pF and 10 kohm loads | | 173 MHz | 171 MHz | 162 MHz | extracted layout, loop bench |
| DSB noise figure | estimate, see below | at most 14 dB (stretch) | 11.51 dB | 11.30 dB | 11.94 dB | extracted layout, noise bench |
| Output common-mode error 2 us after PD falls | against the settled value | at most 20 mV | 0.0003 mV | 0.0014 mV | 0.00008 mV | extracted layout, mixer bench |
| IF inside the SHORT window | over the settled IF | at most 0.1 (project row) | 0.012 | 0.011 | 0.015 | extracted layout, mixer bench |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. Two parts are added as noise factors. The first is the IF noise at 20 MHz with the quad held at its switching point, referred to the source through the conversion gain of both sidebands. The second is the whole noise at the collectors at 2.40 GHz with the quad steered, counted as the RF stage's and referred to the source EMF. The second part also holds the little that the loads, quad and IF amplifier put on the collectors at the carrier, so the estimate is about 0.25 dB high (schematic, typical). Noise folded from the LO harmonics is left out.

### Supplies and power-down

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| Active power | 3.3 V | at most 45 mW | 37.3 mW | | | extracted layout, mixer bench |
| Power-down current, VCC and DVDD | 3.6 V, DVDD 1.32 V, 125 C, CLK, LO and RF running | at most 2 uA | | | 1.68 uA | extracted layout and the routed sequencer's standard cells, pdcur bench |
| of which VCC / DVDD | the same | | | | 0.18 / 1.50 uA | the same |
| Supply rejection | 50 mV peak at 20 MHz on VCC, static enables from the operating point, worst of 20 mismatch samples | at most 0.9 mV | 0.49 mV | | | extracted layout, supply bench |
| Largest HBT VCE | 3.6 V, power-down, wake-up, then RF up to -10 dBm | at most 1.5 V | 1.363 V | 1.420 V | 1.295 V | extracted layout, headroom bench |
| the same | 125 C, the rest as above | at most 1.5 V | | 1.456 V | | extracted layout, headroom bench |
| the same | 3.6 V, 125 C, wake-up from power-down with RF at -10 dBm and LO at -4 dBm running | at most 1.5 V | | 1.466 V | | extracted layout, headroom_rf bench |
| gm pair VCE at -10 dBm | 3.6 V, static enables, worst of 10 mismatch samples | at most 1.5 V | | 1.45 V | | extracted layout, gain bench |

The DVDD current is the routed sequencer's, simulated from the kit's transistor netlists of its standard cells (flow/wake_seq_routed.spice) at the fast corner and 125 C. It is leakage, mostly of the 11 flip-flops. The flow's own power report at the fast Liberty, which is characterised at -40 C, gives 0.03 uA.

### Loops and logic

| Figure | Condition | Specification | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| Differential loop phase margin | SHORT released | at least 55 deg | 74.7 deg | 74.9 deg | 76.0 deg | extracted layout, loop bench |
| Differential loop gain | SHORT asserted, largest at any frequency | at most -6 dB | -36.2 dB | -35.6 dB | -36.9 dB | extracted layout, loop bench |
| CMFB loop phase margin | SHORT released / asserted | at least 45 deg | 62.0 / 62.1 deg | 59.2 / 59.6 deg | 60.1 / 59.8 deg | extracted layout, loop bench |
| Sequencer setup and hold slack | 40 MHz, slow and fast Liberty, 5% derate | at least 0 ns | 18.90 / 0.123 ns | | | flow bench |
| Sequencer routing violations | detailed routing | 0 | 0 | | | flow bench |
| Logic bench failures, unknown outputs after reset | model and RTL in Icarus Verilog | 0, 0 | 0, 0 | | | logic bench |

doc/crossings.md records the shortest bench of each block at eight crossed corners, with the extracted core (`make crossings` at commit f292ff3, whose circuit is that of 2eb1c45). Every figure there meets its row, and two runs gave no figure: the power-down bench's operating point failed at the crossings of slow MOS with fast resistors, capacitors and HBTs and of fast MOS with slow ones (3.3 V, 27 C), where the record of 891a6ae read 0.0015 and 0.058 uA; the CI rows of the decks that start in power-down were not affected. With the power-down pull-ups on QTH's and the clamp replica's emitters and the deck on Sparse (commit b44e981), both runs converge and read 0.0015 and 0.058 uA again (`signoff sim crossings/crossings.toml pdcur` at those two crossings; the rest of the record was not rerun, design notes). The lowest gain is 16.56 dB (slow, 3.0 V, 125 C), the largest power-down current 1.43 uA (fast, 3.0 V, 125 C), the largest HBT VCE 1.420 V (slow, 3.6 V, -40 C, of the two crossings at 3.6 V where the headroom bench runs; the row vce_max_slow_hot gives 1.456 V at slow, 3.6 V and 125 C), the lowest differential and CMFB phase margins 71.3 and 58.7 degrees (fast, 3.6 V, -40 C), and the worst noise estimate 12.92 dB (slow, 3.0 V, 125 C).

## I/Q version

csmixer_iq is the second top cell of the IP. Two copies of the drawn mixer core share the RF pins, and a quadrature LO divider takes an LO at twice the mixing frequency and drives the two quads 90 degrees apart. Each path has its own IF amplifier, and bias_bank_iq gives each core its own base bias string and clamp gate. The sequencer, the wake-up steps and the power-down behaviour are those of csmixer, and bias_en also starts the divider.

### Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC, VSS, DVDD | supply | as csmixer | |
| RFP, RFN | input | AC coupled | RF from a 100 ohm differential source, into both gm pairs |
| LOP, LON | input | AC coupled | LO at twice the mixing frequency (4.76 GHz for 2.38 GHz), -16 to -4 dBm from a 100 ohm differential source, -10 dBm nominal |
| IFIP, IFIN | output | as IFP, IFN | in-phase IF, each pin loaded by 2 pF and 10 kohm to VSS |
| IFQP, IFQN | output | as IFP, IFN | quadrature IF, each pin loaded by 2 pF and 10 kohm to VSS |
| IREF, PD, CLK, READY | | as csmixer | |

### Phase convention

The divider's master latch drives the I quad and its slave latch the Q quad, so the Q LO lags the I LO by 90 degrees. For an RF above the LO (2.40 GHz against 2.38 GHz) the Q IF then leads the I IF by 90 degrees, and for the image below the LO it lags by 90 degrees. A receiver tells the wanted signal from its image by this sign. The state in which the divider starts sets the sign of both outputs at once, a 180 degree rotation of the received signal that the demodulator absorbs. With no LO the divider oscillates by itself at 16 to 20 GHz, so the quads switch from bias_en on whether or not the LO runs.

### Figures

Unless a line says otherwise, the figures come from the CI run of commit 25da812 (26 Dec 2026), with both mixer cores extracted from the drawn layout (capacitance only) and the divider, IF amplifiers and bias bank as schematics with estimated wire loads. The enables are static from the operating point, and the LO is a sine at its available power.

| Figure | Condition | Limit (project row) | typical | slow | fast | Source |
|---|---|---|---|---|---|---|
| Conversion gain, I and Q | -30 dBm RF at 2.40 GHz to 20 MHz, LO -10 dBm at 4.76 GHz | at least 12 dB | 17.76 / 17.76 dB | 18.05 / 18.05 dB | 17.05 / 17.05 dB | extracted cores, iq bench |
| Gain imbalance | no mismatch | at most 0.1 dB | 0.0001 dB | 0.0001 dB | 0.0001 dB | extracted cores, iq bench |
| Q phase less +90 degrees | no mismatch, signed | at most 1 deg | -0.0002 deg | -0.0002 deg | -0.0002 deg | extracted cores, iq bench |
| Image rejection | worst of 10 mismatch samples | at least 30 dB | 35.7 dB | | | extracted cores, iq bench |
| LO at the quad bases, smaller of I and Q | LO -10 dBm | at least 0.30 V peak | 0.379 V | 0.396 V | 0.356 V | extracted cores, iq bench |
| LO at the quad bases, larger of I and Q | LO -4 dBm, RF -10 dBm, 3.6 V | at most 0.45 V peak | 0.385 V | 0.417 V | 0.352 V | extracted cores, iq bench |
| LO at the quad bases, divider alone | 4.76 GHz, -16 to -4 dBm, 3.6 V | 0.30 to 0.45 V peak | 0.387 to 0.395 V | 0.419 to 0.429 V | 0.353 to 0.364 V | extracted cores as loads, divider bench |
| Division by two | 4.28 and 5.24 GHz at -10 dBm, 4.76 GHz from -16 to -4 dBm | divides | yes | yes | yes | divider bench |
| Self-oscillation | no LO | printed | 18.1 GHz | 16.3 GHz | 19.9 GHz | divider bench |
| Divider current | -10 dBm, with its 50 uA bias input | | 7.58 mA | 7.29 mA | 7.79 mA | divider bench |
| Largest HBT VCE | LO -4 dBm, RF -10 dBm, 3.6 V, static enables | at most 1.5 V | 1.346 V | 1.403 V | 1.279 V | extracted cores, iq bench |
| the same | 125 C, the rest as above | at most 1.5 V | | 1.435 V | | extracted cores, iq bench |
| Largest divider and quad VCE | power-down, wake-up and PD raised mid-wake, LO -4 dBm, 3.6 V, divider into one quad | at most 1.5 V | 1.269 V | 1.407 V | 1.059 V | extracted core, divider_wake bench |
| Active power | 3.3 V | at most 80 mW | 77.1 mW | | | extracted cores, iq bench |
| Power-down current, VCC and DVDD | 3.6 V, 125 C, CLK, LO and RF running | at most 2 uA | | | 1.85 uA (0.35 VCC, 1.50 DVDD) | extracted cores and the routed sequencer's cells, iq_pdcur bench |

The mismatch samples of the image rejection read from 35.7 to 56.7 dB in the CI run of 25da812, and from 39.0 to 54.9 dB in that of 2eb1c45. Each added or merged device makes every sample draw other values, with the same statistics (design notes). In the draw of commit 83c0450 they read from 37.7 to 59.9 dB, with gain ratios up to 0.17 dB and phase errors up to 1.02 degrees. The divider's input buffer sets most of the phase error, because its offset moves the crossings of the input sine and with them the duty cycle of the clock, so the buffer pair is made of four units a side.

The whole I/Q wake-up through the sequencer is a record outside CI, `make iq-wake`, in doc/iq_wake.md. It has no figure yet, because the run stopped in the divider at the release of SHORT at every corner (design notes). A scratch copy of its deck with RF at -10 dBm and LO at -4 dBm, cut at 1.3 us, read 1.430 V as the largest HBT VCE through the wake-up at slow process, 3.6 V and 125 C (`signoff sim` at d9702ef, design notes). The I and Q gain against LO power (a plan row, iq_lo_range) is not built yet and stands in signoff/pending.

## Layout

mixer_core is 23,328 um2. The sequencer's routed block is 130 um square and holds 51 standard cells (flow/wake_seq_routed.spice).

![mixer_core layout](layout.png)

The layout plot is KLayout's rendering of the GDS of `make layout`, drawn by `make plots`.

