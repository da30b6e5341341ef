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

The transistor figures below are from the CI sign-off run of commit c4170eb (`make test` through `.ci/run` on a fresh clone, 23 Dec 2026), with the drawn mixer_core extracted (capacitance only) and the other blocks as schematics with estimated wire loads. In that run every row was met except the two rows of the real-number model, whose bench could not build the model because its source list lacked the sequencer's clock-gate module, and so the planted fault on the model row could not be told apart either. Commit 16ea37b mends the source list and adds a test that the model builds. The model figures come from `signoff sim` of the model bench at 16ea37b (typical) and from `make model-params` at c3fb865 (slow and fast), on the same circuit.

| Figure | Specification | typical | slow | fast |
|---|---|---|---|---|
| Conversion gain, -30 dBm at 2.40 GHz to 20 MHz, mixer bench (dB) | at least 12 | 17.68 | 17.92 | 16.97 |
| Conversion gain of the real-number model against the model bench's transistor run (dB) | at most 1 | 0.04 | 0.05 | 0.04 |
| IIP3, real-number model, two tones at -30 dBm each (dBm) | at least -8 (-3 stretch) | -1.94 | -2.27 | -2.35 |
| IIP3 of the transistors, twotone bench (dBm) | at least -8 (project row) | -2.40 | -2.45 | -2.96 |
| Active power at 3.3 V (mW) | at most 45 | 36.6 | | |
| Gain error 2 us after PD falls (dB) | at most 1 | 0.0002 | 0.0002 | 0.00001 |
| Output common-mode error 2 us after PD falls (mV) | at most 20 | 0.0002 | 0.001 | 0.000002 |
| Differential IF tone from 50 mV at 20 MHz on VCC, worst of 20 samples (mV) | at most 0.9 | 0.53 | | |
| Power-down current at 3.6 V and 125 C, VCC and DVDD with the routed sequencer's cells (uA) | at most 2 | | | 1.69 |
| Largest HBT VCE at 3.6 V, headroom bench (V) | at most 1.5 | 1.39 | 1.44 | 1.31 |
| gm pair VCE at -10 dBm, 3.6 V, worst of 10 mismatch samples (V) | at most 1.5 | | 1.46 | |
| Differential loop phase margin (deg) | at least 55 | 74.6 | 74.9 | 76.0 |
| CMFB loop phase margin, SHORT released / asserted (deg) | at least 45 | 62.0 / 62.1 | 59.1 / 59.6 | 60.1 / 59.8 |
| DSB noise figure, .noise estimate (dB) | at most 14 (stretch) | 11.36 | 11.21 | 11.79 |
| Sequencer logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 18.90 / 0.123 | | |
| Sequencer detailed-routing violations | 0 | 0 | | |

The conversion gain at slow process, 125 C and 3.0 V, where the tail has least headroom, is 16.89 dB (row conv_gain_slow_hot). The core's own configuration ended SIGNOFF PASS with both of its planted faults caught. In the mixer configuration the planted logic fault was caught, and the planted circuit fault on the model's IIP3 row was refused by signoff only because the row failed without it too. On a patched copy the model bench gives -13.3, -17.2 and -11.8 dBm at typical, slow and fast against the -8 dBm limit (scratch runs at c707880).

`signoff/pending` lists what is not met, and CI prints it. It holds no row or part now. `doc/datasheet.md` gives the ports, the wake-up sequence and every figure with its source and run. Its plots are drawn with matplotlib by `doc/plots.py` from small tables under `doc/data/`, each of which names on its first lines the generator and the run that wrote it.

## Sign-off

The project needs the `signoff` command of this machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

- `signoff/core.toml` judges the drawn mixer_core alone: DRC in the kit's KLayout deck, LVS against `spice/mixer_core.spice`, extraction, and the gain bench at the three corners with the extracted core in the whole circuit. It also plants two faults: a quad collector strap taken to the wrong IF node in the layout, which LVS must refuse, and a bleed replica sized against half the tail, which the gain row must refuse.
- `signoff/mixer.toml` runs every bench at the typical, slow and fast corners of `signoff/mixer.limits.toml`, with the extracted core through its layout key, the mismatch samples where a row asks for them, and compares the project's copy of the limits with the locked one.

## Layout

`make layout` runs `layout/mixer_core.tcl` in Magic and writes `build/layout/mixer_core.gds`. The quad is a common-centroid cross, the gm units with their emitter resistors and the load units are interleaved, and the cascodes and clamps sit beside the quad, one over the other, so the quad-emitter nodes stay short. The tail, bleed sources, cascodes and clamps are drawn a quarter turn round in few wide fingers, so the extracted core holds 60 MOS. The cell is 23,328 um2. `doc/layout.png` is KLayout's rendering of the GDS on axes in um, drawn by `make plots`, and `doc/design_notes.md` describes the placement.

![mixer_core layout](doc/layout.png)

## Use

Run from a fresh clone with the kit under `$PDK_ROOT`, after `make setup`, which installs the Python packages of `requirements.txt` (KLayout's module and matplotlib) into `$PYTHON_EXE` from PyPI:

- `make gain` is the main job. It builds the sequencer's co-simulation library and the core layout, and runs the short conversion-gain bench at the typical corner (static enables, 250 ns of carrier, a few minutes), printing the gain and the core's operating point.
- `make test` is the test command. It runs the sequencer's self-checking bench in Icarus Verilog, the tests of the bench measurement code, of the record scripts and of the logic bench's wake-up measurement (against a stand-in model in `tests/cases/`), draws every plot from its committed table into `build/plots-check/`, draws the core, prints `signoff/pending`, and runs `signoff run` whole on `signoff/core.toml` and `signoff/mixer.toml`.
- `make mixer` runs the whole-circuit mixer bench with the wake-up at the typical corner (about 35 minutes).
- `make flow` runs the sequencer through the OpenROAD flow on ihp-sg13g2 (flow bench, about a minute) and prints its worst slacks of the slow and fast Liberty corners, its routing violations and its power-down DVDD current at the fast Liberty. The bench fails when `flow/wake_seq_routed.spice` differs from the run's own netlist of the routed cells, and `make flow-netlist` writes that file again.
- `make logic` runs the logic bench through signoff (under a minute): the self-checking testbench of the wake-up sequence through the real-number model, and the reset test of the sequencer from unknown inputs, both in Icarus Verilog with the model's typical parameter file.
- `make model-params` runs the model bench at the three corners and copies each parameter file it writes into `model/params/`, the files that chip simulations load with `rtl/csmixer_model.sv` (about 15 minutes, the three corners side by side). `make sweeps` runs the model for gain against RF power and IIP3 at every corner and writes `doc/model_sweeps.md`, `doc/data/model_sweeps.csv` and `doc/model_compression.png` (about 10 minutes). Both run outside CI.
- `make crossings` runs the shortest bench of each block (loop, noise, gain and pdcur, and the headroom bench at the two crossings at 3.6 V) at the crossed corners of `crossings/crossings.toml`, three simulations at a time, outside CI, and writes `doc/crossings.md` through `crossings/write_doc.py`.
- `make wakeup` runs the mixer bench at typical and reduces its waveforms to `doc/data/wakeup.csv`, the differential IF amplitude and output common mode of each 50 ns window stepped by 5 ns, then draws `doc/wakeup.png`. Given `WAKEUP_RUN` (a signoff folder of that bench), `WAKEUP_COMMIT` and `WAKEUP_DATE`, it reads that run instead of simulating.
- `make lo-range` runs the gain bench of `signoff/core.toml` at LO powers from -16 to -4 dBm in 3 dB steps at the three corners: the gain at each corner's own supply with RF at -30 dBm, and the largest HBT collector-emitter voltage at 3.6 V with RF at -10 dBm (30 runs, three at a time, outside CI). `lo_range/lo_range.py` writes `doc/lo_range.md` and `doc/data/lo_range.csv`, and `doc/lo_range.png` is drawn from the table. `LO_POWERS` and `LO_CORNERS` narrow the sweep for a trial.
- `make plots` redraws every plot of `doc/` from its committed table, and the layout from the GDS of `make layout`, in seconds and without simulating.

CI runs `.ci/run`, which checks the tools, calls `make setup` and then `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top cell `csmixer` |
| `layout/` | the Magic script that draws mixer_core, and the GDS step that adds the resistor marker |
| `rtl/` | the wake-up sequencer, its clock-gate model, its d_cosim wrapper, and the real-number model of the macro |
| `model/` | the model bench with its fits and tone testbench, the model's parameter files for each corner that it generates, and the sweep script |
| `flow/` | the OpenROAD flow of the sequencer: configuration, constraints, run script, report readers and the netlist of the routed cells |
| `benches/` | ngspice decks of the sign-off benches, the waveform measurement they share, and the script of the logic bench |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `crossings/` | the configuration of the crossed corners, kept out of `signoff/` so that CI does not run it, and the script that writes their record |
| `lo_range/` | the script that runs each point of the LO-power sweep and writes its record |
| `tests/` | the sequencer benches (around the RTL, around the real-number model, and the reset test), the tests of the measurement code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, crossed-corner record, plots with their script, and the plots' tables in `doc/data/` |
| `requirements.txt` | the Python packages that `make setup` installs |

## CPU time

Each ngspice run uses one thread, and signoff runs up to eight at once. Times are from the CI run of commit c4170eb on 8 cores with every core busy, with the extracted core, read from the run folders' file times.

| Bench | Simulated time | Wall time of one run |
|---|---|---|
| mixer | 2.7 us with the carrier throughout | 35 to 50 min |
| supply | 1.95 us, carrier for the last 0.5 us | 8 to 10 min a sample, 20 samples |
| headroom | 2.55 us, carrier for the last 0.4 us | 14 to 18 min |
| model | core run of 355 ns with two tones, gain runs of 250 ns at -30 dBm and 100 ns at -10 dBm, wake-up transient and .ac, then the model in Icarus Verilog | 6 to 8 min a corner |
| twotone | 355 ns, static enables, two RF tones from the operating point | 5 to 6 min |
| pdcur | 0.2 us in power-down with the carrier and the routed sequencer cells | 4.5 min |
| gain | 250 ns, static enables, carrier from the operating point | 1.5 to 2 min at -30 dBm, 4 to 5 min at -10 dBm |
| flow | OpenROAD flow of the sequencer, two cores | about 1.3 min |
| logic | the sequencer benches around the model and the RTL in Icarus Verilog | about 1 min |
| loop | .op and .ac sweeps with SHORT released and asserted | under 20 s |
| noise | .op, .ac and .noise | under 10 s |
| headroom_short (make crossings only) | 1.75 us, carrier for the last 0.2 us | about 4 min at fast |

That CI run took 79 minutes in all, against 30 minutes aimed for: the core configuration took about 9 minutes, the mixer configuration's benches 61 minutes and its two planted faults 7 minutes. The three mixer runs take the first 35 to 50 minutes, and every other bench fits beside them on the remaining cores.

The model bench's 100 ns run at -10 dBm came after that CI run. It runs beside the core run and adds about 1.2 to 1.7 CPU-minutes a corner.
