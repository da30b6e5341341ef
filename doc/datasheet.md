# currentsteer-mixer datasheet

The macro downconverts a 2.40 GHz RF input to a 20 MHz differential IF. An LO limiter squares the LO and drives a switching quad of npn13G2 through MIM coupling. A degenerated npn13G2 pair converts the RF voltage to current, and PMOS bleed sources inject 65% of that current at its collectors, so the quad and its rppd loads carry only 0.7 mA a side. A folded-cascode OTA with resistive feedback drives the IF pins. A bias bank fed from IREF biases every block and powers it down, and a small sequencer on a 40 MHz clock wakes the macro up.

Every figure below is from the transistor schematics with estimated wire loads, simulated in ngspice with the kit's models. None is from an extracted layout or from the real-number model yet.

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

READY rises about 1.34 us after PD falls (signoff sim, supply bench, typical). PD high takes every enable, SHORT and READY down at once.

## Performance

| Figure | Condition | Specification | Simulated | Source |
|---|---|---|---|---|
| Conversion gain | -30 dBm at 2.40 GHz, LO -10 dBm at 2.38 GHz | at least 12 dB | 17.8 dB typical | schematic, mixer bench |
| Active power | 3.3 V, typical | at most 45 mW | 35.7 mW | schematic, mixer bench |
| Power-down current | 3.6 V, 125 C, fast, VCC and DVDD | at most 2 uA | 0.16 uA | schematic, pdcur bench |
| Differential loop phase margin | every corner | at least 55 deg | 75.0 to 76.3 deg | schematic, loop bench |
| CMFB loop phase margin | every corner | at least 45 deg | 58.9 to 60.1 deg | schematic, loop bench |

The figures at the slow and fast corners, the supply rejection over mismatch and the noise estimate are in the README's results table once the whole sign-off run has been made. The largest HBT collector-emitter voltage is not within its 1.5 V limit yet (2.28 V at typical and 3.6 V, headroom bench), and `signoff/pending` says why.
