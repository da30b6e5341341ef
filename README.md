# currentsteer-mixer

currentsteer-mixer is a 2.4 GHz Gilbert-cell downconversion mixer for the receive path of an industrial sensor-node radio, built as a hard macro on IHP SG13G2. It converts a 2.40 GHz RF input to a 20 MHz differential IF with a fully differential IF amplifier behind it, runs from 3.0 to 3.6 V over -40 to 125 C, and has a power-down pin with a timed wake-up that ends with READY.

The gm pair is fed by PMOS bleed sources that inject about 65% of its current at its collectors, so the switching quad and its loads carry only the rest. The load drop stays small while the load resistance, and with it the gain, grows.

The IP has two top cells. `csmixer` is the single-path mixer below, and `csmixer_iq` is an I/Q pair of the same core for receivers that need quadrature IF outputs (see "I/Q version").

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

The figures below are from the CI sign-off run of commit 25da812 (`make test` through `.ci/run` on a fresh clone with an empty HOME, 26 Dec 2026), with the drawn mixer_core extracted (capacitance only, each finger group as one device) and the other blocks as schematics with estimated wire loads. Both configurations ended SIGNOFF PASS: every row was met and all four planted faults were caught. Every bench drives its LO with a sine at its available power, 0.283 V peak EMF differential at -10 dBm. Earlier runs drove a 0.2 V trapezoid labelled -10 dBm, about 0.9 dB weaker and with sharper edges, so some figures moved (design notes, "Sine LO and the cost of the I/Q rows").

| Figure | Specification | typical | slow | fast |
|---|---|---|---|---|
| Conversion gain, -30 dBm at 2.40 GHz to 20 MHz, through the wake-up, mixer bench (dB) | at least 12 | 17.69 | 18.01 | 17.00 |
| Conversion gain of the real-number model against the model bench's transistor run (dB) | at most 1 | 0.03 | 0.02 | 0.03 |
| The same at -10 dBm, static enables (dB) | at most 1 (project row) | 0.03 | 0.02 | 0.03 |
| IIP3, real-number model, two tones at -30 dBm each (dBm) | at least -8 (-3 stretch) | -1.85 | -2.25 | -2.36 |
| IIP3 of the transistors, the model bench's two-tone core run (dBm) | at least -8 (project row) | -2.40 | -2.73 | -2.93 |
| Active power at 3.3 V (mW) | at most 45 | 37.3 | | |
| Gain error 2 us after PD falls (dB) | at most 1 | 0.0002 | 0.0007 | 0.00003 |
| Output common-mode error 2 us after PD falls (mV) | at most 20 | 0.0003 | 0.0014 | 0.00008 |
| Differential IF tone from 50 mV at 20 MHz on VCC, worst of 20 samples (mV) | at most 0.9 | 0.49 | | |
| Power-down current at 3.6 V and 125 C, VCC and DVDD with the routed sequencer's cells (uA) | at most 2 | | | 1.68 |
| Largest HBT VCE at 3.6 V, headroom bench (V) | at most 1.5 | 1.363 | 1.420 | 1.295 |
| The same at 125 C (V) | at most 1.5 | | 1.456 | |
| The same at 125 C through a wake-up with RF at -10 dBm and LO at -4 dBm running, headroom_rf bench (V) | at most 1.5 | | 1.466 | |
| gm pair VCE at -10 dBm, 3.6 V, worst of 10 mismatch samples (V) | at most 1.5 | | 1.45 | |
| Differential loop phase margin (deg) | at least 55 | 74.7 | 74.9 | 76.0 |
| CMFB loop phase margin, SHORT released / asserted (deg) | at least 45 | 62.0 / 62.1 | 59.2 / 59.6 | 60.1 / 59.8 |
| DSB noise figure, .noise estimate (dB) | at most 14 (stretch) | 11.51 | 11.30 | 11.94 |
| Sequencer logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 18.90 / 0.123 | | |
| Sequencer detailed-routing violations | 0 | 0 | | |

The conversion gain at slow process, 125 C and 3.0 V, where the tail has least headroom, is 16.56 dB (row conv_gain_slow_hot); there the gm pair's clamps conduct at the LO peaks (design notes). The core's own configuration gives 17.71, 17.97 and 17.01 dB from its gain bench with static enables, and it refused both of its planted faults (a quad collector strap on the wrong IF node, which LVS must refuse, and a bleed replica sized against half the tail). The mixer configuration refused a sequencer that releases SHORT one clock early and a bleed replica with the wrong degeneration, which the model's IIP3 row must catch.

`signoff/pending` lists what is not met, and CI prints it. It holds two rows of the I/Q version: iq_lo_range, which is not built yet, and the wake-up of the I/Q top, whose record run stopped before it gave a figure. `doc/datasheet.md` gives the ports, the wake-up sequence and every figure with its source and run. Its plots are drawn with matplotlib by `doc/plots.py` from small tables under `doc/data/`, each of which names on its first lines the generator and the run that wrote it.

## I/Q version

`csmixer_iq` in `spice/csmixer_iq.spice` is an I/Q pair of the same mixer. A quadrature LO divider (`spice/lo_divider.spice`, a master-slave CML divide-by-two of npn13G2 behind a limiting input buffer, with emitter followers and MIM coupling to the quads) takes an LO at twice the mixing frequency, and its master and slave latches drive the I and Q quads 90 degrees apart. The two drawn cores share the RF pins, each path has its own IF amplifier, and `bias_bank_iq` gives each core its own base bias string and clamp gate.

```
 LOP/LON (4.76 GHz) ──► lo_divider ──┬── master: QIP/QIN ──► mixer_core (I) ──► if_amp ──► IFIP/IFIN
                                     └── slave:  QQP/QQN ──► mixer_core (Q) ──► if_amp ──► IFQP/IFQN
 RFP/RFN ──────────────────────────────────────► both gm pairs
 IREF ──► bias_bank_iq ──► a base string and clamp gate per core, tail, bleed, VOCM, IF and divider currents
 PD, CLK ──► wake_seq (the same sequencer, d_cosim) ──► READY; bias_en also starts the divider
```

| Pin | Direction | Function |
|---|---|---|
| VCC, VSS, DVDD | supply | as csmixer |
| RFP, RFN | input | RF from a 100 ohm differential source, into both gm pairs |
| LOP, LON | input | LO at twice the mixing frequency, 4.76 GHz for a 2.38 GHz LO, -10 dBm nominal from a 100 ohm differential source |
| IFIP, IFIN | output | in-phase IF, each pin loaded by 2 pF and 10 kohm |
| IFQP, IFQN | output | quadrature IF; for an RF above the LO it leads the in-phase IF by 90 degrees |
| IREF, PD, CLK, READY | | as csmixer |

The rows of the I/Q version are the project's own, in `signoff/mixer.toml` beside the locked rows, on the same corners. The figures below are from the CI run of commit 25da812 (26 Dec 2026, `.ci/run` on a fresh clone with an empty HOME), with both cores extracted from the drawn layout and the other blocks as schematics with estimated wire loads. Every LO in these benches is a sine at its available power, 0.283 V peak EMF differential at -10 dBm.

| Figure | Row limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Conversion gain of I / Q, -30 dBm RF, LO -10 dBm (dB) | at least 12 | 17.76 / 17.76 | 18.05 / 18.05 | 17.05 / 17.05 | iq |
| Gain imbalance, no mismatch (dB) | at most 0.1 | 0.0001 | 0.0001 | 0.0001 | iq |
| Q phase error from 90 degrees, no mismatch (deg) | at most 1 | 0.0002 | 0.0002 | 0.0002 | iq |
| Image rejection, worst of 10 mismatch samples (dB) | at least 30 | 35.7 | | | iq |
| LO at the quad bases, LO -10 dBm, smaller of I and Q (V peak) | at least 0.30 | 0.379 | 0.396 | 0.356 | iq |
| LO at the quad bases, LO -4 dBm, RF -10 dBm, 3.6 V, larger of I and Q (V peak) | at most 0.45 | 0.385 | 0.417 | 0.352 | iq |
| Largest HBT VCE, LO -4 dBm, RF -10 dBm, 3.6 V (V) | at most 1.5 | 1.346 | 1.403 | 1.279 | iq |
| The same at 125 C (V) | at most 1.5 | | 1.435 | | iq |
| Active power at 3.3 V (mW) | at most 80 | 77.1 | | | iq |
| Divides by two at 4.28 and 5.24 GHz (-10 dBm) and at 4.76 GHz (-16 to -4 dBm) | divides | yes | yes | yes | divider |
| LO at the quad bases over -16 to -4 dBm, divider alone, own supply (V peak) | at least 0.30 | 0.376 to 0.384 | 0.392 to 0.403 | 0.353 to 0.364 | divider |
| The same at 3.6 V (V peak) | at most 0.45 | 0.387 to 0.395 | 0.419 to 0.429 | 0.353 to 0.364 | divider |
| Largest divider and quad VCE through power-down, wake-up and PD raised mid-wake, LO -4 dBm, 3.6 V (V) | at most 1.5 | 1.269 | 1.407 | 1.059 | divider_wake |
| Power-down current, VCC and DVDD, 3.6 V, 125 C (uA) | at most 2 | | | 1.85 | iq_pdcur |

The divider self-oscillates at 18.1, 16.3 and 19.9 GHz with no LO and draws 7.2 to 7.8 mA, above the plan's 7 mA. The whole I/Q wake-up through the sequencer runs outside CI as `make iq-wake`. Its record, doc/iq_wake.md, holds no figure yet: at every corner the run stopped with "timestep too small" in the divider at 1.385 us, the release of SHORT, and that case stands in `signoff/pending`. The datasheet's I/Q section gives the phase convention and every figure with its source.

## Sign-off

The project needs the `signoff` command of this machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

- `signoff/core.toml` judges the drawn mixer_core alone: DRC in the kit's KLayout deck, LVS against `spice/mixer_core.spice`, extraction, and the gain bench at the three corners with the extracted core in the whole circuit. It also plants two faults: a quad collector strap taken to the wrong IF node in the layout, which LVS must refuse, and a bleed replica sized against half the tail, which the gain row must refuse.
- `signoff/mixer.toml` runs every bench at the typical, slow and fast corners of `signoff/mixer.limits.toml`, with the extracted core through its layout key, the mismatch samples where a row asks for them, and compares the project's copy of the limits with the locked one.

## Layout

`make layout` runs `layout/mixer_core.tcl` in Magic and writes `build/layout/mixer_core.gds`. The quad is a common-centroid cross, the gm units with their emitter resistors and the load units are interleaved, and the cascodes and clamps sit beside the quad, one over the other, so the quad-emitter nodes stay short. The tail, bleed sources, cascodes and clamps are drawn a quarter turn round in few wide fingers, so Magic's extraction holds 60 MOS. `make layout` also writes the extraction that sign-off simulates, `build/layout/mixer_core.pex.spice`, with each finger group as one device of m fingers (13 MOS) and the same 885 fF of wiring capacitance (`layout/extract_core.tcl` and `layout/merge_fingers.py`). The cell is 23,328 um2. `doc/layout.png` is KLayout's rendering of the GDS on axes in um, drawn by `make plots`, and `doc/design_notes.md` describes the placement.

![mixer_core layout](doc/layout.png)

## Use

Run from a fresh clone with the kit under `$PDK_ROOT`, after `make setup`, which installs the Python packages of `requirements.txt` (KLayout's module and matplotlib) into `$PYTHON_EXE` from PyPI:

- `make gain` is the main job. It builds the sequencer's co-simulation library and the core layout, and runs the short conversion-gain bench at the typical corner (static enables, 250 ns of carrier, a few minutes), printing the gain and the core's operating point.
- `make test` is the test command. It runs the sequencer's self-checking bench in Icarus Verilog, the tests of the bench measurement code, of the record scripts and of the logic bench's wake-up measurement (against a stand-in model in `tests/cases/`), draws every plot from its committed table into `build/plots-check/`, draws the core, prints `signoff/pending`, and runs `signoff run` whole on `signoff/core.toml` and `signoff/mixer.toml`.
- `make mixer` runs the whole-circuit mixer bench with the wake-up at the typical corner (about 20 minutes).
- `make flow` runs the sequencer through the OpenROAD flow on ihp-sg13g2 (flow bench, about a minute) and prints its worst slacks of the slow and fast Liberty corners, its routing violations and its power-down DVDD current at the fast Liberty. The bench fails when `flow/wake_seq_routed.spice` differs from the run's own netlist of the routed cells, and `make flow-netlist` writes that file again.
- `make logic` runs the logic bench through signoff (under a minute): the self-checking testbench of the wake-up sequence through the real-number model, and the reset test of the sequencer from unknown inputs, both in Icarus Verilog with the model's typical parameter file.
- `make model-params` runs the model bench at the three corners and copies each parameter file it writes into `model/params/`, the files that chip simulations load with `rtl/csmixer_model.sv` (about 15 minutes, the three corners side by side). `make sweeps` runs the model for gain against RF power and IIP3 at every corner and writes `doc/model_sweeps.md`, `doc/data/model_sweeps.csv` and `doc/model_compression.png` (about 10 minutes). Both run outside CI.
- `make crossings` runs the shortest bench of each block (loop, noise, gain and pdcur, and the headroom bench at the two crossings at 3.6 V) at the crossed corners of `crossings/crossings.toml`, three simulations at a time, outside CI, and writes `doc/crossings.md` through `crossings/write_doc.py`.
- `make wakeup` runs the mixer bench at typical and reduces its waveforms to `doc/data/wakeup.csv`, the differential IF amplitude and output common mode of each 50 ns window stepped by 5 ns, then draws `doc/wakeup.png`. Given `WAKEUP_RUN` (a signoff folder of that bench), `WAKEUP_COMMIT` and `WAKEUP_DATE`, it reads that run instead of simulating.
- `make lo-range` runs the gain bench of `signoff/core.toml` at LO powers from -16 to -4 dBm in 3 dB steps at the three corners: the gain at each corner's own supply with RF at -30 dBm, and the largest HBT collector-emitter voltage at 3.6 V with RF at -10 dBm (30 runs, three at a time, outside CI). `lo_range/lo_range.py` writes `doc/lo_range.md` and `doc/data/lo_range.csv`, and `doc/lo_range.png` is drawn from the table. `LO_POWERS` and `LO_CORNERS` narrow the sweep for a trial.
- `make iq-wake` runs the I/Q top through PD's fall and the wake-up with the sequencer acting, LO and RF running, at the three corners side by side, outside CI (benches/iq_wake.sp). `doc/iq_wake_record.py` writes `doc/iq_wake.md` from the three logs, failures too.
- `make twotone` runs the two-tone deck alone at typical (about 6 minutes) and prints the transistors' IIP3 with the wanted and IM3 tones. CI reads the same figure from the model bench's core run, which is built from this deck.
- `make plots` redraws every plot of `doc/` from its committed table, and the layout from the GDS of `make layout`, in seconds and without simulating.

CI runs `.ci/run`, which checks the tools, calls `make setup` and then `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the top cell `csmixer`, and the I/Q top `csmixer_iq` with its bias bank `bias_bank_iq` |
| `layout/` | the Magic script that draws mixer_core, the GDS step that adds the resistor marker, and the extraction that merges each finger group into one device |
| `rtl/` | the wake-up sequencer, its clock-gate model, its d_cosim wrapper, and the real-number model of the macro |
| `model/` | the model bench with its fits and tone testbench, the model's parameter files for each corner that it generates, and the sweep script |
| `flow/` | the OpenROAD flow of the sequencer: configuration, constraints, run script, report readers and the netlist of the routed cells |
| `benches/` | ngspice decks of the sign-off benches of both tops, the waveform measurement they share, the I/Q measurement, and the script of the logic bench |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `crossings/` | the configuration of the crossed corners, kept out of `signoff/` so that CI does not run it, and the script that writes their record |
| `lo_range/` | the script that runs each point of the LO-power sweep and writes its record |
| `tests/` | the sequencer benches (around the RTL, around the real-number model, and the reset test), the tests of the measurement code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, crossed-corner, LO-range and I/Q wake-up records with their scripts, plots with their script, and the plots' tables in `doc/data/` |
| `requirements.txt` | the Python packages that `make setup` installs |

## CPU time

Each ngspice run uses one thread, and signoff runs up to eight at once. CI aims at 30 minutes on 8 cores for the whole of `.ci/run`, with at most 200 CPU-minutes of simulation. Neither is met after eleven recorded CI runs with the I/Q rows, and the best figures of a run that ended SIGNOFF PASS are those of 8c294bc. The CI run of commit 8c294bc, with every row of both tops, took 36.8 minutes and 268 CPU-minutes by ngspice's accounting (255 by `times`), against 68 minutes and about 500 CPU-minutes for the first run with the I/Q rows. The run of 891a6ae, the first to pass with the rows at slow process, 3.6 V and 125 C, took 42.1 minutes and 310 CPU-minutes (280 by `times`). Two of its runs are new, the headroom and iq runs at slow process, 3.6 V and 125 C (2.6 and 4.7 CPU-minutes). The rest of the rise is the tracking HBT of the clamp reference, whose branch adds 190 equations to the iq deck's 3076 over its two bias banks, and the spread of single runs on this machine: side by side at 64a05c5 and 891a6ae, `signoff sim` runs took 885 and 966 seconds of ngspice analysis for the iq run at slow, 3.6 V, LO -4 dBm and RF -10 dBm, 161 and 172 for the core configuration's gain run at slow, and 307 and 300 for the iq run at typical, while the same iq run at slow took 630 CPU-seconds in the CI run of 8c294bc and 794 in that of 891a6ae.

| CI run | Commit | Wall on 8 cores | Simulation CPU, ngspice's accounting | CPU of all of .ci/run, `times` | Verdict |
|---|---|---|---|---|---|
| single-path rows, before the first levers | e32f219 | 103 min | about 560 min, read from /proc | not recorded | SIGNOFF FAIL, the three mixer runs stopped at 60 minutes |
| single-path rows, best | d100f50 | 27.9 min | 214 min | 192 min | SIGNOFF PASS |
| with the I/Q rows, beside three niced `make iq-wake` runs | e014d0f | 67.9 min | 468 min, about 500 with the divider's wall time | 457 min | SIGNOFF PASS |
| sine LO, merged core, KLU on the iq and divider decks | 43b9b03 | 45.6 min | 312 min, with 5 of 16 iq runs stopped at their operating point | 292 min | SIGNOFF FAIL, KLU's operating point failed on those 5 runs |
| the same with the iq deck back on Sparse | 8c294bc | 36.8 min | 268 min | 255 min | SIGNOFF PASS |
| clamp reference with its tracking HBT on a 100 uA sink | e7bfbda | 41.8 min | 298.5 min | 283.8 min | SIGNOFF FAIL, the operating point of the iq run at slow and 3.6 V and of the divider run at typical and 3.6 V failed on the tracking HBT |
| the tracking HBT with an emitter resistor | 891a6ae | 42.1 min | 309.8 min | 279.7 min | SIGNOFF PASS |
| the same circuit, records and documents | 3dce582 | 46.5 min | 338.5 min | 321.5 min | SIGNOFF FAIL, the divider_wake run at fast stopped with "timestep too small" after PD rose (design notes) |
| the tracking HBT's switch at its emitter | c4b490c | 35.6 min | 254.2 min, with one planted-fault run stopped at 64 ns of its wake-up deck | 242.3 min | SIGNOFF FAIL, every row met; that planted-fault run gave no figure (design notes) |
| the capacitor on the tracking HBT's emitter | 20939e4 | 39.2 min | 277.4 min | 265.0 min | SIGNOFF PASS |
| clamp gate replica of three units, and the headroom_rf row | 2eb1c45 | 56.5 min | 365.4 min | 337.0 min | SIGNOFF PASS; `make sweeps` ran beside its first 15 minutes |
| the same circuit, records and documents, on the project's CI machine | 142c9a0 | 56.8 min, core count not printed | 366.2 min | 346.6 min | SIGNOFF FAIL, the divider run at typical stopped at its operating point on KLU, which converged on this machine (design notes, "Operating points that rest on rounding") |
| power-down pull-ups on two emitters of the clamp reference, every deck on Sparse | 25da812 | 74.6 min | 488.5 min | 463.6 min | SIGNOFF PASS |

The CI run of 25da812 took 74.6 minutes and 488.5 CPU-minutes, the most of any passing run in the table, and doc/ci_cost.md holds every run of it. Each run took within 0.1% of the time points of the run of 2eb1c45, made on the same machine five hours earlier. The decks that went from KLU to Sparse took 54 CPU-minutes more in all (mixer 61.4 against 39.8, headroom 31.8 against 17.1, divider 27.2 against 17.1, headroom_rf 13.9 against 10.3, iq_pdcur 6.4 against 4.0 and pdcur 5.0 against 3.6), where single runs side by side had shown Sparse 17 to 23% slower than KLU (design notes). The decks that did not change took 10 to 39% more as well (iq 164.7 against 118.9, gain 39.9 against 33.1, supply 31.8 against 27.3, divider_wake 26.1 against 22.2, model 30.3 against 27.6), so part of the rise is the load or speed of the machine, and no run here parted it from the solver's share. Sparse stays for its operating points: on KLU the divider run failed in the project's CI run of 142c9a0.

The CI run of 2eb1c45 took longer than any passing run before it since e014d0f. Its one new run, headroom_rf at slow process, 3.6 V and 125 C, took 10.3 CPU-minutes on its 15 ps step through 1.55 us of carrier. Its row follows the locked rows in the configuration, so the run started 38 minutes in, was the last run of the rows, and ran alone for most of its 10 minutes; starting it among the first runs is the lever for that wall time, and it was not tried. Every other run took the same time points as in the run of 891a6ae and from 20% less to 30% more CPU (the iq runs 118.9 against 96.8 CPU-minutes in all). The circuit added four MOS to each clamp gate. `make sweeps` (10.6 CPU-minutes) ran beside the first 15 minutes, and no side-by-side runs were made to part the circuit's share from the load of the machine.

The two runs that the targets were measured on, before and after the levers of the design notes ("Sine LO and the cost of the I/Q rows"):

| Bench | Runs | CPU, e014d0f (min) | CPU, 8c294bc (min) |
|---|---|---|---|
| iq | 16 (3 corners, 3 at 3.6 V with LO -4 dBm and RF -10 dBm, 10 mismatch samples) | 139.6 | 82.4 |
| divider | 5 | about 41 (wall; its deck printed one analysis) | 13.5 |
| divider_wake | 3 | 26.5 | 16.3 |
| iq_pdcur | 1 | 3.7 | 2.4 |
| mixer | 3 | 82.9 | 33.2 |
| gain, mixer configuration | 11 | 48.4 | 25.6 |
| gain, core configuration, with its planted fault | 6 | 26.9 | 14.5 |
| model, with its planted fault | 6 | 50.0 | 35.4 |
| supply | 20 | 35.9 | 24.2 |
| headroom | 3 | 21.2 | 13.8 |
| twotone | 3 | 11.7 | not run, the model bench gives its row |
| pdcur | 1 | 6.7 | 2.6 |
| loop, noise, flow, logic and the logic fault | 9 | 6.3 | 4.6 |
| all | | about 500 | 268.4 |

The first CI run after the levers (43b9b03) ran the iq deck on KLU with a 1 pS shunt on every node, which had converged at every corner and mismatch sample in runs on this machine. In CI the operating point failed on 5 of the 16 iq runs, on a core netlist whose nets the fresh extraction had named in another order, so the deck went back to Sparse, which costs about 17 CPU-minutes more. The I/Q rows now start first in the configuration, and the run took 36.8 minutes against 45.6. In 8c294bc the I/Q benches take 115 CPU-minutes, 82 of them the iq runs on the 5 ps step limit that the divider's latches need, and the model bench's two-tone run needs 5 ps for its IM3 products. The levers not yet tried are KLU with a start from Sparse's operating point, and shorter I/Q carrier runs for the mismatch samples. `times` counts only the processes that .ci/run waited for, and it reads less than the sum of ngspice's own figures, so the larger is taken against the target.
