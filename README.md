# currentsteer-mixer

currentsteer-mixer is a 2.4 GHz Gilbert-cell downconversion mixer for the receive path of an industrial sensor-node radio, built as a hard macro on IHP SG13G2. It converts a 2.40 GHz RF input to a 20 MHz differential IF with a fully differential IF amplifier behind it, runs from 3.0 to 3.6 V over -40 to 125 C, and has a power-down pin with a timed wake-up that ends with READY.

The gm pair is fed by PMOS bleed sources that inject about 65% of its current at its collectors, so the switching quad and its loads carry only the rest. The load drop stays small while the load resistance, and with it the gain, grows.

```
 LOP/LON ──► lo_limiter ──┐ (MIM coupling, quad bases at VQB)
                          ▼
 RFP/RFN ──► ┌──────────────────────────┐  IFCP/IFCN  ┌────────┐
             │ mixer_core               ├────────────►│ if_amp ├──► IFP/IFN
             │ gm pair, bleed, quad, RL │             └────────┘
             └──────────────────────────┘                 ▲ SHORT
 IREF ──► bias_bank ──► tail, bleed, base and clamp biases, VOCM, enables
 PD, CLK ──► wake_seq (SystemVerilog in ngspice through d_cosim) ──► READY
```

## Results

Every figure below is from the CI sign-off run of commit 4fc5cdc (`signoff run signoff/mixer.toml`, 23 Dec 2026), on the transistor schematics with estimated wire loads, and the real-number model is not built yet. The core has since been drawn; its own sign-off gives the conversion gain on the extracted core (see Layout below).

| Figure | Specification | typical | slow | fast |
|---|---|---|---|---|
| Conversion gain, -30 dBm at 2.40 GHz to 20 MHz (dB) | at least 12 | 17.07 | 17.26 | 16.30 |
| Active power at 3.3 V (mW) | at most 45 | 36.6 | | |
| Gain error 2 us after PD falls (dB) | at most 1 | 0.0001 | 0.0001 | 0.00001 |
| Output common-mode error 2 us after PD falls (mV) | at most 20 | 0.0002 | 0.0009 | 0.00005 |
| Differential IF tone from 50 mV at 20 MHz on VCC, worst of 20 samples (mV) | at most 0.9 | 0.76 | | |
| Power-down current, VCC and DVDD at 3.6 V (uA) | at most 2 | | | 0.20 |
| Largest HBT VCE at 3.6 V (V) | at most 1.5 | 1.35 | 1.41 | 1.25 |
| Differential loop phase margin (deg) | at least 55 | 75.0 | 75.3 | 76.3 |
| CMFB loop phase margin (deg) | at least 45 | 62.0 | 59.0 | 60.1 |
| DSB noise figure, .noise estimate with the quad at its switching point (dB) | at most 14 (stretch) | 9.6 | 9.6 | 9.9 |

The largest VCE is the gm pair's with RF at -10 dBm; through power-down and wake-up the quad stays at 1.05 V or less. Since that run the quad-emitter clamps have their n-well on VCC and are 120u instead of 160u, which raised the gain at typical by about 0.5 dB and the pair's peak VCE at -10 dBm to 1.47 V at slow in single bench runs; `doc/datasheet.md` lists those figures until the next CI run. Rows not yet met or not yet built stand in `signoff/pending`, which CI prints. `doc/datasheet.md` gives the ports and the wake-up sequence, and `doc/wakeup.png` (drawn by `doc/plot_wakeup.py` from the mixer bench's typical run) shows the IF output through wake-up.

## Sign-off

The project needs the `signoff` command of this machine. It runs every bench at the typical, slow and fast corners of `signoff/mixer.limits.toml`, the mismatch samples where a row asks for them, and compares the project's copy of the limits with the locked one. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`signoff/core.toml` judges the drawn mixer_core alone: DRC in the kit's KLayout deck, LVS against `spice/mixer_core.spice`, extraction, and the gain bench at the three corners with the extracted core in the whole circuit. `signoff/mixer.toml` also simulates the extracted core, through its layout key.

## Layout

`make layout` runs `layout/mixer_core.tcl` in Magic and writes `build/layout/mixer_core.gds`; `doc/layout.png` is drawn from it by `doc/plot_layout.py`. The cell is 23,328 um2. `doc/design_notes.md` describes the placement.

## Use

Two commands set up and run the project on a fresh machine with the kit under `$PDK_ROOT`:

- `make mixer` builds the sequencer's co-simulation library and the core layout, and runs the mixer bench at the typical corner, printing conversion gain, active power and the wake-up errors.
- `make test` is the test command. It runs the sequencer's self-checking bench in Icarus Verilog, the tests of the bench measurement code, draws the core, prints `signoff/pending`, and runs `signoff run` whole on `signoff/core.toml` and `signoff/mixer.toml`.

- `make crossings` runs the shortest bench of each block (loop, noise, gain, pdcur and a short headroom deck) at the crossed corners of `crossings/crossings.toml`, three simulations at a time, outside CI. It writes `doc/crossings.md` from the results through `crossings/write_doc.py`.

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top cell `csmixer` |
| `layout/` | the Magic script that draws mixer_core, and the GDS step that adds the resistor marker |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off benches, and the waveform measurement they share |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `crossings/` | the configuration of the crossed corners, kept out of `signoff/` so that CI does not run it, and the script that writes their record |
| `tests/` | the sequencer bench, the tests of the measurement code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, crossed-corner record and plots |

## CPU time

Each ngspice run uses one thread, and signoff runs up to eight at once. Wall times are from the CI sign-off run of the first commit on 8 cores, with every core busy.

| Bench | Simulated time | Wall time of one run |
|---|---|---|
| mixer | 2.7 us with the carrier throughout | 28 to 31 min |
| supply | 1.95 us, carrier for the last 0.5 us | 6 to 8 min a sample, 20 samples |
| headroom | 2.55 us, carrier for the last 0.4 us | 7 to 8 min |
| gain | 250 ns, static enables, carrier from the operating point | 1.5 min |
| twotone | 355 ns, static enables, two RF tones from the operating point | 2 to 3 min |
| pdcur | 0.2 us in power-down with the carrier | under 1 min |
| loop | .op and five .ac sweeps | under 10 s |
| noise | .op, .ac and .noise | under 10 s |
| headroom_short (make crossings only) | 1.75 us, carrier for the last 0.2 us | about 4 min at fast |

The gain and twotone times are from single `signoff sim` runs beside one other simulation. The whole sign-off run of the first commit took 37 minutes. One whole-circuit microsecond with the carrier took 9.0 minutes of CPU at the slow corner (mixer deck cut to 1 us, reltol=1e-3, run beside a sign-off run).
