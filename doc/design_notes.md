# Design notes

Each entry is a failure met while bringing up the first whole circuit, with its cause and the fix that was made. The section on linearity records where the IM3 of the RF path arises. Figures name the run that gave them.

## Mixer core and bias bank

- **Bleed current 20% low.** A first core run with a guessed cascode gate voltage gave 1.04 mA a side instead of 1.3 mA and a load drop of 0.73 V (scratch core run with ideal biases, typical). The cascode gate sat so low that the bleed source had 0.15 V across it and ran in triode. We now bias it as a wide-swing cascode mirror: the replica's PMOS diode takes its gate from the drain of a replica cascode, and the cascode gate comes from a 2u diode run at about 2.2 overdrives, so the bleed source keeps 1.2 overdrives of drain voltage and matches its replica.
- **Base bias strings pulled low by base currents.** With 100 uA in the string, VQB sat 0.11 V below its 0.63 V target drop (scratch core and bias run, typical). About 7.5 uA of base current leaves the string, and the string sink runs 8% above 100 uA from its drain voltage. The string resistors were retrimmed to give the targets under that load, and later to a 0.62 V drop for VQB (see the supply tone below).
- **Wake-up stopped with "timestep too small" in the quad.** The first whole-circuit mixer run failed 60 ns after PD fell (signoff sim, mixer bench, typical). VQB was hung from VCC and rose within 15 ns, while the collectors sat at VSS behind the open load header. The quad saturated, its base-collector junctions charged the collectors and the IF amplifier, and VQB took over 100 ns to rise. Loosening reltol only moved the failure to the limiter, and turning off self-heating did not remove it.
- **Quad VCE of 2.1 to 2.5 V during wake-up with the strings hung from the header.** As a second attempt the base bias strings hung from the header node and were decoupled to it, the header closed at bias_en through a slew-limited gate, and the tail and bleed started at load_en. The quad no longer saturated, but once the header conducted, the header node rose from 0.3 V to 2.7 V in about 40 ns because it carried little load current. VQB lagged it by up to 0.9 V and the quad bases lagged VQB through the limiter's 10 kohm and 1 pF, so the quad saw 2.28 V at typical and 2.50 V at slow (whole signoff run, headroom bench, 3.6 V).
- **Power-down state moved to VCC.** The third attempt removes the load header. In power-down, PMOS pull-ups take both quad-emitter nodes, the tail node, VQB and VGB to VCC with the collectors, as the limiter already did, so no core HBT sees a voltage and waking up only lowers each node by its own bias. PMOS switches in series with Rin at the IF amplifier's virtual ground break the path from the collectors through Rf to the output loads instead of the header. From bias_en, 0.1 mA keep-alive sinks on the quad-emitter nodes and the tail give every emitter its bias before load_en starts the tail and bleed. The largest VCE through power-down, wake-up and PD raised again mid-wake is now 1.10 V at slow, 1.00 V at typical and 0.87 V at fast (scratch headroom deck cut to 1.3 us, 3.6 V). At the virtual ground the input switches cost about 10 degrees of differential phase margin (64.9 degrees at typical, loop bench).
- **gm pair VCE of 1.5 to 2.0 V on entry to power-down.** In the first version of that scheme, a 16u pull-up on the tail node, enabled by EN, pushed 6 mA into it while the tail still drew 4 mA, so the pair starved, and the 1.3 mA of bleed lifted the quad-emitter node by 0.8 V in 0.5 ns. The bleed cascode gate and the bleed gates now have 8u and 16u pull-ups on load_en, the tail pull-up is 2u, and the clamp gate holds 1 pF, so the bleed stops first and the clamps stay on through the edge.
- **gm pair VCE of 1.73 V at -10 dBm.** The signal current outruns the 0.7 mA quad current, and a fixed-gate PMOS cascode keeps delivering bleed current as its drain rises, so the quad-emitter node climbs (headroom bench, typical, 3.6 V). Each quad-emitter node now has a PMOS clamp to VSS whose gate comes from a replica in bias_bank: a tap 0.3 V above VQB, less an npn VBE and a PMOS VSG at 5 uA. The clamp stays off through the LO swing and sinks the excess once the pair passes about 1.3 V, which held the pair to 1.37 V at typical and 1.43 V at slow (scratch headroom deck, -10 dBm).
- **Supply tone of 0.8 to 3.1 mV over mismatch** once the header was removed (CI sign-off run of the first commit, supply bench, 20 samples, against 0.9 mV). The clamp gate was decoupled to VSS, so a 20 MHz supply tone moved the clamps' gate-source voltage while the quad-emitter nodes followed VCC, and near the LO peaks the clamps conducted enough for their mismatch to show. With the 0.55 V VQB drop the quad also came within 0.15 V of saturation at the LO peaks. Decoupling the clamp gate to VCC took the worst sample from 1.91 to 0.69 mV, and a 0.62 V VQB drop with it gave 0.67 mV (scratch supply deck, mismatch seed 1). Moving the IF amplifier's input switches from the virtual ground to the collector end changed nothing measurable (1.88 and 1.91 mV) but gave back the 10 degrees of differential phase margin.
- **Quad-emitter clamps cost 0.6 dB of gain and 1.3 dB of IIP3.** Each clamp was a 160u PMOS whose source and n-well sat on the quad-emitter node, which carries the RF current into the quad (two-tone runs at typical: 17.09 dB and -2.98 dBm with the clamps, 17.73 dB and -1.66 dBm with both removed in a scratch copy). The clamps' n-wells now sit on VCC, beside the bleed devices, and so does the well of the replica XMCL in bias_bank, so that clamp and replica carry the same body effect where the clamps turn on. The replica's tap stays 0.3 V above VQB. The clamps went to 120u in 12 fingers, 30 times the replica, and back to 160u once the core was drawn (see the entry after the table).

  The clamp must sink about 0.3 mA at the -10 dBm peaks whatever its size, and a smaller clamp needs more gate drive for it, so the pair's peak VCE rises as the clamp shrinks. A lower replica tap gives some of that back, but the clamp then conducts at -30 dBm and IIP3 falls again. The table below comes from scratch runs: the peak current and VCE from a static-enable deck with one tone at -10 dBm from the operating point to 250 ns (slow, 3.6 V, peaks over 100 to 250 ns), gain and IIP3 from the two-tone deck at typical.

  | Clamp | Peak clamp current (mA) | Peak pair VCE (V) | Gain (dB) | IIP3 (dBm) |
  |---|---|---|---|---|
  | 160u, well on the node (as landed) | 0.29 | 1.405 | 17.09 | -2.98 |
  | 160u, well on VCC | 0.32 | 1.438 | 17.56 | -2.87 |
  | 120u, well on VCC | 0.32 | 1.463 | 17.61 | -2.63 |
  | 80u, well on VCC | 0.31 | 1.501 | | |
  | 40u, well on VCC | 0.27 | 1.566 | 17.70 | -2.02 |
  | 80u, well on VCC, VCL 85 mV lower | 0.38 | 1.465 | 17.63 | -2.81 |
  | 40u, well on VCC, VCL 125 mV lower | 0.35 | 1.521 | 17.66 | -2.40 |
  | none | | | 17.73 | -1.66 |

  On the schematic, 120u was the smallest clamp that kept the pair clear of 1.5 V with the tap left where it was. The project benches on the 120u clamps:

  | Figure | Clamps | typical | slow | fast |
  |---|---|---|---|---|
  | IIP3, twotone bench (dBm) | before | -2.98 | -2.66 | -3.34 |
  | | after | -2.59 | -2.47 | -3.18 |
  | Gain, twotone bench (dB) | before | 17.09 | 17.27 | 16.31 |
  | | after | 17.61 | 17.87 | 16.86 |
  | Gain, gain bench (dB) | before | 17.11 | | |
  | | after | 17.63 | | |
  | Peak pair VCE at -10 dBm and 3.6 V, headroom bench (V) | before | 1.35 | 1.41 | 1.25 |
  | | after | 1.407 | 1.467 | 1.314 |

  Every figure is a single `signoff sim` run of the bench on the schematic (headroom with `--at vdd=3.6`), except the headroom figures before the change, which are from the CI sign-off run of commit 4fc5cdc. The two-tone runs at slow and fast before the change used the same deck on a scratch copy of the landed core, and the gain run before it the same deck on a copy with 0 V current senses added. The clamps' n-well capacitance to the substrate is not in the schematic at all, and it now hangs on VCC instead of the quad-emitter node, so the drawn core gains more than these runs show. The supply bench's first two mismatch samples at typical gave 0.67 and 0.24 mV before the change and 0.53 and 0.18 mV after (`signoff sim` with `--samples 2`, the landed core in a scratch copy); the other 18 samples were not run.
- **gm pair VCE within 13 mV of 1.5 V with 120u clamps on the drawn core.** With the extracted core the gain bench at -10 dBm (`rf_emf=0.283`, slow, 3.6 V) gave 1.487 V, against 1.475 V on the schematic in the same bench, and four mismatch samples gave 1.468 to 1.491 V (12 mV sigma), so the worst of ten or twenty would have crossed 1.5 V. The clamp threshold comes from a 4u replica, an npn VBE and a resistor tap, and each sample moves it on its own. The clamps went back to 160u with their n-wells kept on VCC, which gave 1.439 to 1.461 V over four samples on the first drawing (`signoff sim signoff/mixer.toml gain --corner slow --at vdd=3.6 --at rf_emf=0.283 --samples 4`). On the drawn core with the quad-emitter row beside the quad, the same five samples gave 1.457 to 1.485 V, because the node with less wiring capacitance follows the RF faster, and the headroom bench gave 1.479 V (slow, 3.6 V). The clamp tap then moved from 0.30 to 0.26 V above VQB, with the string's total unchanged, which gave 1.418 to 1.446 V over the five samples and cost 0.65 dB of IIP3 at typical (-1.75 to -2.40 dBm, twotone bench) as the clamps come nearer to conduction at the LO peaks. The row vce_pair_strong_rf_mismatch holds this case over ten samples.
- **gm pair VCE of 1.60 V at slow process, 3.6 V and 125 C.** The headroom bench gave 1.599 V and the iq bench 1.574 V there (LO -4 dBm, RF -10 dBm), against 1.434 V at the slow corner's own -40 C, and no row reached slow process hot (`signoff sim` at 1252306, rows vce_max_slow_hot and iq_vce_max_slow_hot). On the gain bench at -10 dBm and 3.6 V the pair read 1.433, 1.512 and 1.601 V at slow and -40, 27 and 125 C, 1.327 to 1.438 V at typical and 1.231 to 1.306 V at fast. The pair's base current crosses the whole base string from VCC, so VGB falls with it while the clamp tap Q1 sits above most of that drop. At slow it grows from 5.7 to 18.7 uA from -40 to 125 C, because the SiGe HBT's beta falls hot, and Q1 - VGB grew by 0.175 V, 0.13 V of it from base current and the rest from the rppd drop's rise. Over the same range the replica's VBE at 5 uA falls about 80 mV more than the pair's base-emitter drop at 1 mA. Every attempt below was run on a scratch copy with the gain bench at -10 dBm and 3.6 V (slow), and with the two-tone and supply benches where the table says.

  | Attempt | slow, -40 / 27 / 125 C (V) | Why it was left out |
  |---|---|---|
  | Clamp reference 22 kohm above VGB, fed 50 uA by the bank's PMOS mirror | 1.414 / 1.455 / 1.506 | still over 1.5 V; the replica VBE's drift remains |
  | Pair's base current returned into VGB by a 61.5x PMOS mirror of a 100 uA replica HBT, 1.4 times over | 1.434 / 1.445 / 1.433 | the mirror's gate, 2.3 pF slewed by the replica's 0.13 uA of base current, had not settled 2 us after PD fell, and the headroom bench read 1.516 V at -40 C |
  | Clamp replica at 100 uA, 0.7 Mohm tracking resistor | 1.447 / 1.452 / 1.476 | two-tone IIP3 0.34 dB lower at typical and 0.43 dB lower at fast, from the replica's VBE at 20 times the density |
  | Unity-gain buffer for VGB from an unloaded string, 160 kohm tracking resistor | 1.434 / - / 1.456 | supply tone of 0.13 to 0.54 mV over four mismatch samples, against 0.10 to 0.29 mV before |
  | Tracking resistor 1.0 Mohm from Q1 with a tracking HBT on a 100 uA sink | 1.434 / 1.440 / 1.452 | kept, with an emitter resistor for that HBT in place of the sink (see below) |

  The kept circuit hangs the replica's base X 1.0 Mohm below Q1 and draws through it the base current of QTH, a tracking HBT at about 0.1 mA, so X falls with 1/beta as VGB does. Half of the resistance cancels the extra string drop and the other half the rest of the drift. With 0.7 Mohm the pair still read 1.433 and 1.498 V at -40 and 125 C. Q1 moved up so that X sits where the tap sat at typical, 0.26 V above VQB. With QTH on its first 100 uA sink, the gain bench at 3.6 V and -10 dBm gave 1.371, 1.381 and 1.392 V at typical and 1.297, 1.312 and 1.314 V at fast over -40, 27 and 125 C. The two-tone IIP3 at typical, slow and fast read -2.24, -2.69 and -2.73 dBm against -2.17, -2.69 and -2.78 dBm, and four supply-bench samples at typical gave 0.11 to 0.30 mV. Those runs had QTH's self-heating on, and most of them no capacitor on X (see the entries below). With the emitter resistor that replaced the sink, the gain bench at slow and 3.6 V gives 1.430 and 1.464 V at -40 and 125 C. The figures of the kept circuit at the locked corners and on both slow-hot rows are those of the CI run of 891a6ae (25 Dec 2026): the headroom bench at 3.6 V gave 1.366, 1.430 and 1.292 V at typical, slow and fast, at each corner's own temperature, and 1.462 V at slow and 125 C; the iq bench with LO -4 dBm and RF -10 dBm gave 1.349, 1.412 and 1.276 V, and 1.441 V at slow and 125 C; ten mismatch samples of the gain bench at slow, 3.6 V and -10 dBm gave 1.404 to 1.460 V. With QTH's switch at its emitter (entry below), the CI run of c4b490c gave 1.365, 1.428 and 1.294 V and 1.455 V on the headroom bench, 1.348, 1.409 and 1.278 V and 1.434 V on the iq bench, 1.401 to 1.458 V over the mismatch samples, and 16.61 dB on conv_gain_slow_hot. Against the CI run of 8c294bc, that of 891a6ae moved the two-tone IIP3 of the transistors from -2.17, -2.70 and -2.78 dBm to -2.32, -2.49 and -2.97 dBm at typical, slow and fast, the worst of the twenty supply-bench samples from 0.66 to 0.49 mV, the mixer bench's gain error 2 us after PD falls from 0.000003 to 0.0004 dB at slow (limit 1 dB), and the active power at 3.3 V from 36.9 to 37.2 mW, about 0.1 mA more drawn through QTH.

  The cost is at slow process, 3.0 V and 125 C, where the pair's VCE at rest has grown with the base current and the clamp reference no longer grows with it. The clamps conduct at the LO peaks at -30 dBm there. With the sink the gain bench read 16.01 dB against 16.91 dB before, and the two-tone IIP3 rose from -3.72 to -1.81 dBm, because the clamps soak up the peaks. The emitter resistor carries less at 3.0 V, and the gain bench read 16.65 dB there in the CI run of 891a6ae and 16.61 dB in that of c4b490c (row conv_gain_slow_hot, at least 12 dB). A buffer that supplies the base current would remove the cost, but the one tried raised the supply tone (table above).
- **Operating point failed with the tracking HBT.** At typical, 3.3 V and 125 C the gain bench's operating point failed in gmin stepping, source stepping and the transient operating point, and QTH's thermal node had gone to NaN (`signoff sim signoff/core.toml gain --corner typical --at temp=125` on a scratch copy). With selft=0 that run converged, but the power-down bench then stopped at its operating point at the crossing of fast MOS with slow passives and HBTs, naming QTH (`make crossings` at 345a9d7). PMOS pull-ups on QTH's emitter and base in power-down stopped it there as well. QTH is now the kit's five-terminal npn13G2_5t with its thermal node tied to VSS, which takes the self-heating out without leaving a node to the model. It dissipates 0.1 mW, about 1 K of self-heating.
- **Operating points stopped with the tracking HBT's emitter current forced.** The CI run of e7bfbda ended SIGNOFF FAIL: the iq bench at slow, 3.6 V, LO -4 dBm and RF -10 dBm and the divider bench at typical and 3.6 V failed at their operating points in gmin stepping, source stepping and the transient operating point, naming QTH. With a 100 uA sink on its emitter and its base fed through 1.0 Mohm, QTH gave Newton no bounded current. An emitter resistor to an NMOS switch on EN, which keeps it off in power-down, let both converge (scratch runs with 18.7 kohm), and the typical, 125 C gain bench and the power-down bench at the crossing above converged with it too (scratch runs with 21.5 kohm, 17.04 dB and 0.058 uA). 18.7 kohm gives the sink's current at slow, 3.6 V and 125 C. The resistor carries less at 3.0 V, so the tracking drop is smaller there.
- **Clamp reference held up after PD fell.** X was first decoupled to VCC by 1 pF, against the supply tone. With the 1.0 Mohm that is a 1 us time constant, so 2.3 us into the headroom bench X had not come down and the pair read 1.49 V at -10 dBm at the crossing of slow process, 3.6 V and -40 C (`make crossings` at 345a9d7). A 0.24 pF capacitor to Q1 follows Q1 down in the wake-up and still holds X to Q1 at 20 MHz, and the same bench read 1.435 V there. Twenty supply-bench samples at typical gave at most 0.53 mV with that capacitor, on a scratch copy that also had the power-down pull-ups above.
- **The I/Q wake-up run stopped 1 ns after PD rose.** The CI run of 3dce582, whose circuit equals that of 891a6ae, ended SIGNOFF FAIL: the divider_wake run at fast and 3.6 V stopped with "timestep too small" at 261.47 ns, 1 ns after the bench raises PD in mid-wake, naming the divider's input HBT. Magic writes the extraction's capacitors in another order on each run, and of five extractions with the same content the run stopped on four, naming the divider's input HBT or QTH, while the circuit of 64a05c5 ran on all five (`signoff sim signoff/mixer.toml divider_wake --corner fast --at vdd=3.6` on scratch copies). The switch XMTS then sat below QTH's emitter resistor, so in power-down the whole resistor floated, and when PD rose its lower end slewed 2.7 V in under 1 ns. A 0.6 pF capacitor on that end ran on all five, but the operating points of the headroom, pdcur and mixer decks, which start in power-down on KLU, then failed at fast on both extractions tried. A 0.6 pF capacitor on QTH's emitter, a PMOS pull-up beside the capacitor on the lower end, an RC on the switch's gate, the switch halfway down the resistor and a 16u switch at the emitter all stopped the divider_wake run as well. With the 4u switch at QTH's emitter and the resistor from its source to VSS, only the emitter floats in power-down, and the run went through on all five extractions, with the resistor at 4 x 18u and at 4 x 16u; the headroom and pdcur runs at fast converged with it on the extractions tried. The switch then drops about 0.2 V with its source on the resistor, which took 6 to 9% off QTH's current and left the pair 15 mV higher at slow, 3.6 V and 125 C on the gain bench (1.480 against 1.464 V), so the resistor went from 4 x 18u to 4 x 16u. The CI run of c4b490c, with that circuit, met every row but ended SIGNOFF FAIL: with the planted bleed-replica fault, the model bench's wake-up run at fast stopped with "timestep too small" at 64 ns, 14 ns after the enables rose, naming QTH, so the fault's row gave no figure. With the switch at the emitter, QTH's emitter floats near its base in power-down and the closing switch drags it to VSS in one step. A 0.19 pF capacitor on the emitter (XCTE) spreads that step, and a 0.24 pF capacitor from base to emitter did as well: with either, that wake-up run went through at every corner with and without the fault (the run decks of that CI run rerun with the capacitor), the divider_wake run at fast went through on three extractions, and the headroom, pdcur and mixer decks found their operating points at fast. XCTE was kept.
- **gm pair VCE of 1.52 V through the wake-up with RF at -10 dBm.** At slow process, 3.6 V and 125 C, with RF at -10 dBm and LO at -4 dBm running from before PD fell, the pair peaked at 1.518 V in the first microsecond after PD fell and settled to 1.468 V (headroom_rf bench, `signoff sim` at 408ff2c). The headroom bench starts its carriers after READY, so no row had run RF through a wake-up. In power-down the clamp gate VCL sits at VCC, and one replica unit, 5 to 6 uA into XCCL and the clamp gates (about 1.25 pF), brought it down at about 4 V/us, so it arrived about 0.7 us after PD fell, while load_en starts the tail and bleed about 0.2 us after. At slow process and 125 C the clamps conduct at the RF peaks, so until VCL arrived the pair overshot. The replica now runs three units at the old density, XQCR with three emitters, three 4u PMOS diodes and three 1.2u sinks, so VCL slews three times as fast to the same level. Its base current flows through the 1.0 Mohm above X, so QTH's emitter resistor went from 4 x 16u to 4 x 18u, which keeps X within 10 mV and VCL within 13 mV of their old levels at the seven operating points scanned: slow at 3.0 V and 125 C, at 3.6 V and 125 C and at 3.6 V and -40 C, typical at 3.3 and 3.6 V, fast at 3.0 and 3.6 V (scratch operating points of the gain bench). The peak of the wake-up now lies within 1 mV of the settled pair at every point below (`signoff sim signoff/mixer.toml headroom_rf --at vdd=3.6 --at temp=T` at d9702ef, 15 ps step limit):

  | Largest HBT VCE through the wake-up, RF -10 dBm, LO -4 dBm, 3.6 V (V) | -40 C | 27 C | 125 C |
  |---|---|---|---|
  | slow | 1.428 | 1.437 | 1.466 (1.518 before) |
  | typical | 1.361 | 1.370 | 1.379 (1.380 before) |
  | fast | 1.289 | 1.299 | 1.298 |

  The I/Q top has the same clamp gate in both base strings. A scratch copy of the iq_wake deck with RF at -10 dBm and LO at -4 dBm, cut at 1.3 us before the stop at SHORT's release (see "I/Q top"), read 1.430 V at slow, 3.6 V and 125 C on the circuits of 80023c2 and d9702ef alike, the I pair 1.427 V and the Q pair 1.426 V, so its pairs had not overshot there (`signoff sim signoff/mixer.toml iq_wake` on scratch copies, 260,000 time points at the 5 ps limit, 25 to 30 CPU-minutes each). It was run at that corner alone.

  | Attempt | Slow, 3.6 V, 125 C (V) | Why it was left out |
  |---|---|---|
  | Four times the current: four XQCR, one 16u PMOS, one 4.8u sink, 4 x 16u | 1.448 | VCL settled 36 mV lower, because the replica's base current pulls X down through 1.0 Mohm, which moves the clamps in every row |
  | Three times the current: three XQCR, one 12u PMOS, one 3.6u sink, 4 x 16u | 1.456 | VCL settled 20 mV lower, for the same reason |
  | Three repeated units of each device, 4 x 16u | - | X fell 32 mV (operating point only) |
  | Three XQCR, one 12u PMOS, one 3.6u sink, 4 x 18u | - | VCL 12 to 58 mV off the level of three repeated units over the corners, from narrow-width effects in the PMOS and the sink (operating point only) |
  | Three repeated units, XQCR as three separate HBTs, 4 x 18u | 1.466 | the same figures, but the headroom_rf deck failed its power-down operating point at typical, 3.6 V and 125 C on six extractions of the core, and the headroom deck on the one tried; there the kept circuit, with a three-emitter XQCR, converges on all six and the circuit of 80023c2 on the one tried, and both converge on the same six extractions at every CI condition of the headroom, headroom_rf, mixer, pdcur, divider_wake and iq_pdcur decks, which start in power-down |
  | The kept circuit with XQCR's thermal node on VSS, as QTH's | - | the two crossings below converged, and VCL moved by at most 0.1 mV at the seven operating points above, but the mixer deck's power-down operating point at typical, a CI condition, failed on one of the five extractions of the core tried, with NaN in ngspice's temperature limiting (operating point only) |

  PMOS pull-ups on XQCR's and QTH's emitters in power-down did not remove the failure of the variant with three separate HBTs at typical, 3.6 V and 125 C. A power-down operating point at typical, 3.0 V and -40 C fails in the headroom_rf deck on the circuit of 80023c2 as well as on the kept one; no CI row runs there. In `make crossings` at f292ff3 the power-down bench's operating point failed at two crossings at 3.3 V and 27 C, slow MOS with fast resistors, capacitors and HBTs and fast MOS with slow ones, after gmin and source stepping, with the tail-gate string's nodes named singular and NaN in ngspice's temperature limiting. It failed there on all six extractions tried, and converged on the circuit of 80023c2 and on the variant with three separate XQCR HBTs (scratch `signoff sim crossings/crossings.toml pdcur`). A PMOS pull-up on XQCR's emitter or on QTH's, or both, or XQCR's thermal node on VSS let both converge, but none held every CI condition of the decks that start in power-down on the six extractions: the pull-up on XQCR's emitter failed the headroom and mixer decks at fast on three of them and the pdcur deck on two, both pull-ups together the mixer deck at typical on one, and the thermal node on VSS the same on one of five (table above; the pull-up on QTH's emitter alone was tried on one extraction). The kept circuit holds every CI condition on all six. Which netlist converges where moves with small changes that leave the operating point as it was, so the cause is taken to be numerical and is open, and both crossings stand without a figure in doc/crossings.md. Those emitters were left to junction leakage in power-down, and with PMOS pull-ups on both and every deck on Sparse both crossings converge, at 0.0015 and 0.058 uA (`signoff sim crossings/crossings.toml pdcur` at b44e981; see "Operating points that rest on rounding"); doc/crossings.md is the record of f292ff3 and was not rerun.

## Layout

The core is drawn by `layout/mixer_core.tcl` from the kit's Magic generators and the fixed npn13G2 cell, and judged by `signoff/core.toml`. Devices sit in rows, each pin rises on Metal3 to a Metal2 bus in the channel beside its row, and the MIM plates join their buses through via stacks clear of the MIM. The switching quad is a two-by-two cross with its lower row shifted half a pitch, so that both pairs share one centroid and every strap passes between devices. The gm units with their emitter resistors and the load units are interleaved P N N P P N N P, and dummy HBTs and resistors close both quad rows and the gm, emitter-resistor and load rows. Every PMOS has its own n-well guard ring on VCC, and every NMOS and resistor its own substrate ring. The RF coupling capacitors stand beside the gm row, two units a side, and each bottom plate drops beneath its own plate to the BP or BN bus. The IF filter capacitors sit above the PMOS row.

The tail, the bleed sources, the bleed cascodes and the clamps are drawn a quarter turn round, so that their fingers run along the rows: few wide fingers then fit the heights that many narrow ones needed. Metal2 bars cross each of these devices and join the strips of one net, and a Metal2 strap beside the device, or the bus itself, joins the bars. The tail runs across the cell under the gm row as 24 fingers of 41.5u, TAIL on its inner strips and VSS on the outer ones, with every bar rising to its bus and every VSS bar tied to the guard ring above and below. Its keep-alive sink stands beyond its P end.

Every device on a quad-emitter node stands in one row beside the quad, mirrored about the centre line. On each side the cascode, four fingers of 40u, stands over the clamp, four fingers of 44u, both on one centre and running outwards from 2.6 um beyond the quad dummies, and beyond them stand the keep-alive sink, two fingers of 12u, and the pull-up. EMP or EMN takes the two inner strips of the cascode and of the clamp. Three Metal2 bars, at the inner end, the middle and the outer end, join them, and one Metal2 line in the 1 um gap between the two n-wells joins the bars, the sink's centre strip and the pull-up, and drops once, at the inner end, to the EMP or EMN bus under the quad. The cascode's other strips take CP or CN on a strap above it, and the clamp's take VSS and drop to the VSS bus below it. The cascode takes its gate at the outer end and the clamp at the inner end, and their two guard rings join at the cascode's outer end, where the cascode's ties to VCC. The clamp, cascode, pull-up and keep-alive gate buses run between this row and the collector channel. The base buses BP and BN run between the gm row and the emitter resistors, so no base strap crosses the emitter buses.

The bleed sources stand either side of the centre line in the PMOS row above the loads, six fingers of 40.6u each, with CP or CN on their inner strips strapped above and SP or SN strapped below. CP and CN climb straight from the cascode's strap to the bleed source's, 30 um from the centre line, and SP and SN drop straight to the degeneration resistors at 24.6 um. Each bleed source's n-well ties to VCC at its outer end, on the IF capacitor's VCC strap. The tail pull-up stands beyond the P side bleed source, and its TAIL strap and the VKN strap cross the P and N side quad-emitter rows on Metal3, 49.5 um from the centre line.

The cell is 23,328 um2 (155 by 150.5 um), the same as before the devices were turned: every turned device fits in the room its row had, and the RF coupling capacitors still set the outline.

**Fewer, wider fingers.** Signoff's extraction keeps every finger as its own device, and device evaluation is most of every run with the extracted core, so the MOS were redrawn in fewer, wider fingers with the same total W and L, the same topology and the same netlist. `spice/mixer_core.spice` gives each MOS the drawn finger count as ng; its junction areas follow the rule in its header, which does not use the finger count, so they are unchanged. The extracted netlist (`signoff extract signoff/core.toml`) holds 60 MOS instead of 156:

| Device | Before | After |
|---|---|---|
| Tail XMT, 960u | 32 x 30u | 24 x 40u |
| Bleed sources XMBP, XMBN, 240u each | 24 x 10u | 6 x 40u |
| Bleed cascodes XMCP, XMCN, 160u each | 16 x 10u | 4 x 40u |
| Clamps XMKLP, XMKLN, 160u each | 16 x 10u | 4 x 40u |
| Keep-alive sinks XMKP, XMKN, 24u each | 4 x 6u | 2 x 12u |
| XMKT, XMUP, XMUN, XMUT | 1 each | 1 each |
| MOS in the extracted core | 156 | 60 |

The wiring capacitance below is the sum of the capacitors on each net in the extracted netlist, before (commit e32f219) and after the redraw. The quad-emitter nodes keep theirs, 0.2 fF less. The EMP strips of the turned cascode and clamp are as long in all as the narrow fingers' were; the nodes gain 1.5 fF to VCC, where the EMP line and bars pass the n-wells and guard rings, and lose about as much to VSS, VBC and VKN. CP and CN gain 7.4 fF each, mostly on their straps, which lie over the n-wells.

| Net | Before (fF) | After (fF) |
|---|---|---|
| EMP | 48.9 | 48.7 |
| EMN | 47.8 | 47.6 |
| BP | 31.7 | 31.9 |
| BN | 32.5 | 32.7 |
| CP, CN | 46.3 | 53.7 |
| Whole cell | 848 | 871 |

The figures below come from the same benches on the previous and the new layout, each a single run: the core's gain bench (`signoff sim signoff/core.toml gain --corner typical`), the two-tone bench (`signoff sim signoff/mixer.toml twotone --corner typical`), and the gain bench at -10 dBm with four mismatch samples (`signoff sim signoff/mixer.toml gain --corner slow --at vdd=3.6 --at rf_emf=0.283 --samples 4`), which holds the row vce_pair_strong_rf_mismatch.

| Figure | Bench | Before | After |
|---|---|---|---|
| Conversion gain (dB) | core gain, typical | 17.72 | 17.70 |
| LO amplitude at the quad bases (V) | core gain, typical | 0.3811 | 0.3810 |
| Largest gm pair VCE (V) | core gain, typical | 1.042 | 1.042 |
| Tail node (V) | core gain, typical | 0.842 | 0.845 |
| Load drop (V) | core gain, typical | 0.587 | 0.576 |
| IIP3 (dBm) | twotone, typical | -2.40 | -2.70 |
| Conversion gain (dB) | twotone, typical | 17.70 | 17.68 |
| Largest gm pair VCE at -10 dBm, samples 1 to 4 (V) | gain, slow, 3.6 V | 1.418, 1.439, 1.418, 1.436 | 1.431, 1.454, 1.427, 1.445 |

The before runs are of commit e32f219 and the after runs of commit 080ab86, all on 24 Dec 2026, in scratch copies of the worktree. The pair's VCE at -10 dBm rose by 8 to 15 mV a sample, and the worst of the four is 1.454 V against the row's 1.5 V; the four samples spread by 12.7 mV sigma, against 11.1 mV before. Two causes were likely: the quad carries about 2% less current (load drop at typical), and the 40u clamp fingers conduct about 2.5% less than 10u ones at the same gate drive, against the same 4u replica, so the node rises further before the clamp takes the excess. Run apart later, the clamps' share came mostly from the gate resistance of their wide fingers (see **Sizes against the replicas** below).

`signoff run signoff/core.toml` on the new layout (commit 080ab86) ended SIGNOFF PASS with both planted faults caught; its gain row gave 17.70, 17.93 and 16.98 dB at typical, slow and fast. The whole run was not repeated on the previous layout.

The CPU time was read from the gain bench's run folder at typical (`run.sp` of `signoff sim signoff/core.toml gain --corner typical`, with `rusage all` added), run with `nice -n 19 ngspice -b run.sp`, the before and the after deck side by side on a loaded machine, so only their ratio carries over to other runs:

| Extracted core | MOS in the core | Circuit equations | Transient timepoints | Total analysis time (s) | Matrix load time (s) | Matrix factor time (s) |
|---|---|---|---|---|---|---|
| Before | 156 | 2700 | 32136 | 180.6 | 134.7 | 30.8 |
| After | 60 | 2028 | 32136 | 144.1 | 96.9 | 34.0 |

The run is 20% shorter. Device loading fell by 38 s, about 0.4 s for each MOS removed, and factoring rose by 3 s with more fill-in (6445 against 5185 non-zeroes). The extracted core also holds six dummy HBTs with every terminal on VSS and four dummy resistors with both ends on one net, which the schematic has not; they were not timed apart.

The tail's finger width sets its current against its 12u replica in bias_bank. At the tail's bias (0.90 V from gate to source, 0.85 V from drain to source, typical) the model gives 2.1% less current per um at 30u than the replica, 3.4% less at 40u and 6.4% less at 80u. The quad carries what the tail leaves over the bleed, so each 1% of tail current is about 2.5% of quad current, and the quad current is the strongest lever on IIP3 (see the linearity section). The tail was first drawn as twelve fingers of 80u, which gave 48 MOS but lowered the load drop from 0.587 to 0.541 V and IIP3 from -2.40 to -3.67 dBm. Scratch copies with the rest of the redraw in place and only the tail changed gave, from the two-tone bench at typical:

| Tail fingers | MOS in the core | IIP3 (dBm) | Gain (dB) |
|---|---|---|---|
| 32 x 30u, as before | 68 | -2.28 | 17.71 |
| 24 x 40u, as drawn | 60 | -2.70 | 17.68 |
| 20 x 48u | 56 | -2.96 | 17.67 |
| 12 x 80u | 48 | -3.67 | 17.62 |

The 40u fingers held the core at 60 MOS for 0.3 dB of IIP3 against the drawing before (-2.40 dBm), until each device was sized against its replica.

**Sizes against the replicas.** Every core current is copied from a narrow replica in bias_bank, so each wide-finger device is sized against its replica as drawn rather than given the schematic's old total width. `spice/mixer_core.spice` gives the reason for each size beside the device. The finger counts are unchanged, and so are the 60 MOS and the 23,328 um2.

| Device | Replica in bias_bank | Wide fingers as landed | Now |
|---|---|---|---|
| Tail XMT | XMREF, 12u | 24 x 40u (960u) | 24 x 41.5u (996u) |
| Bleed sources XMBP, XMBN | XMCR, 10u | 6 x 40u (240u) | 6 x 40.6u (243.6u) |
| Clamps XMKLP, XMKLN | XMCL, 4u | 4 x 40u (160u) | 4 x 44u (176u) |
| Bleed cascodes XMCP, XMCN | XMKR, 6.67u | 4 x 40u (160u) | 4 x 40u (160u) |

- The tail's 41.5u fingers carry the replica's current per um at typical, 3.98 mA in all, the same as 80 fingers of 12u, against 3.85 mA with 40u fingers (scratch .op of the schematic core and bias bank at typical). The error left over the corners comes mostly from temperature. Against the 12u replica at 50 uA (0.85 V drain, scratch .op of single devices), the 41.5u fingers run 1.3% low at slow and -40 C and 1.5% high at fast and 125 C, where the 30u fingers of the narrow-finger drawing ran 3.0% and 1.1% low. Trimmed the same way, 48u fingers would spread from 1.5% low to 1.6% high and 80u fingers from 1.9% low to 2.2% high, so we kept 24 fingers rather than save four or twelve MOS on a tail that tracks its replica less well.
- The bleed sources' 40u fingers gave 0.6% less than 24 fingers of 10u through the 150 ohm degeneration, and 40.6u fingers give the same 1.372 mA a side (scratch .op at typical).
- The clamps were first given 4 x 40.6u (commit 7914ff7), for the 1.5% or so less that a 40u finger carries than a 10u one at the clamp's bias. The pair's VCE at -10 dBm then stayed 4 to 5 mV above the narrow-finger core in every sample. Runs without mismatch put the rest on the clamps' finger width (table below). The gate of a 40u finger has about ten times the RC of a 10u one (14 against 1.4 ps, from the gate impedance at 4.8 GHz in a scratch .ac run at typical), so at the LO's second harmonic, which the quad-emitter node carries, the gate follows the node and the clamp sinks less at the peaks. Four fingers of 44u sink what 160u in 10u fingers did and keep the row at four fingers a side. Eight fingers of 20.3u would have done as well at 68 MOS.
- The cascodes' finger width moved the pair's VCE by 0.4 mV, so they stay at 160u. They keep 40u fingers under the longer clamps, so that only the clamps' strips grow on the quad-emitter nodes.

The runs without mismatch used the gain bench's deck at slow, 3.6 V and -10 dBm from a run folder of commit 7914ff7, with the plain corner libraries in place of the mismatch ones, and the extracted core as listed. A split finger is the extracted device at a quarter or half its width with m set to 4 or 2, and 6 x 27.07u has two of the four fingers a side doubled.

| Extracted core | Largest gm pair VCE (V) |
|---|---|
| Narrow fingers, commit e32f219 | 1.4367 |
| Wide fingers as landed, commit ef9fb94 | 1.4483 |
| Tail 41.5u, bleed sources, cascodes and clamps 40.6u, commit 7914ff7 | 1.4405 |
| The same, each clamp finger split into four of 10.15u | 1.4327 |
| The same, each cascode finger split into four of 10.15u | 1.4409 |
| The same, clamps 8 x 20.3u | 1.4345 |
| The same, clamps 6 x 27.07u | 1.4359 |
| The same, clamps 4 x 44u | 1.4338 |
| The same, clamps 4 x 48u | 1.4269 |

The two-tone deck at typical on the same edited cores gave -1.91 dBm with clamps of 4 x 44u and -1.84 dBm with 8 x 20.3u, against -1.83 dBm at commit 7914ff7.

The quad-emitter nodes now carry 49.5 and 48.5 fF of wiring (EMP, EMN), 0.8 and 0.9 fF more than the wide-finger drawing, nearly all of it between the clamp's EMP and VSS strips, which are 10% longer. The keep-alive sink and the pull-up stand closer to the row, so that the longer clamps still end inside the outline that the RF capacitors set.

The figures below are single runs of the same three benches as for the redraw, the last two columns on 24 Dec 2026 (the four mismatch samples with `-j 2`).

| Figure | Bench | Narrow fingers (e32f219) | Wide fingers as landed (080ab86) | Clamps at 40.6u (7914ff7) | Now (0bdc8a8) |
|---|---|---|---|---|---|
| IIP3 (dBm) | twotone, typical | -2.40 | -2.70 | -1.83 | -1.90 |
| Conversion gain (dB) | twotone, typical | 17.70 | 17.68 | 17.75 | 17.74 |
| Conversion gain (dB) | core gain, typical | 17.72 | 17.70 | 17.76 | 17.76 |
| Load drop (V) | core gain, typical | 0.587 | 0.576 | 0.611 | 0.612 |
| Largest gm pair VCE at -10 dBm, samples 1 to 4 (V) | gain, slow, 3.6 V | 1.418, 1.439, 1.418, 1.436 | 1.431, 1.454, 1.427, 1.445 | 1.422, 1.443, 1.423, 1.441 | 1.418, 1.437, 1.419, 1.431 |
| MOS in the extracted core | | 156 | 60 | 60 | 60 |
| EMP, EMN wiring (fF) | extraction | 48.9, 47.8 | 48.7, 47.6 | 48.7, 47.6 | 49.5, 48.5 |

The last column was run again at commit c2830d2, whose gain and two-tone decks run on Sparse (see the simulation notes), and gave the same digits. `signoff run signoff/core.toml -j 2` at commit c2830d2 ended SIGNOFF PASS with both planted faults caught, and its gain row gave 17.76, 17.98 and 17.05 dB at typical, slow and fast, against 17.70, 17.93 and 16.98 dB on the wide-finger drawing. The tail now draws about 0.13 mA more at typical; the power row and the rest of `signoff/mixer.toml` were not run on the resized core.

The redraw before this one moved every device on the quad-emitter nodes into the row beside the quad. Its wiring capacitance and figures, from the same kind of runs (23 Dec 2026), were:

| Net | Before (fF) | After (fF) |
|---|---|---|
| EMP | 70.6 | 45.0 |
| EMN | 72.0 | 43.9 |
| BP | 41.2 | 31.7 |
| BN | 40.9 | 32.5 |
| Whole cell | 851 | 829 |

Its gain and IIP3 with the extracted core in the whole circuit moved as below, from `signoff sim signoff/mixer.toml twotone --corner CORNER` on the previous and the new layout (23 Dec 2026). The gain bench at typical (`signoff sim signoff/mixer.toml gain --corner typical`) went from 17.68 to 17.77 dB, and `signoff run signoff/core.toml` then gave 17.77, 18.07 and 17.03 dB at typical, slow and fast, against 17.66, 17.96 and 16.91 dB before.

| Corner | Gain before (dB) | Gain after (dB) | IIP3 before (dBm) | IIP3 after (dBm) |
|---|---|---|---|---|
| typical | 17.66 | 17.75 | -2.08 | -1.52 |
| slow | 17.95 | 18.05 | -1.80 | -0.65 |
| fast | 16.91 | 17.01 | -2.87 | -2.61 |

- **lvs and pex stopped at once** on the first drawing (`signoff run signoff/core.toml --only drc,lvs,pex`). The RFP and RFN labels lay over the capacitors' TopMetal1 plates, which belong to the generated cells, so the top cell had no shape under them. A TopMetal1 square is now drawn in the top cell under each label.
- **28 Metal2 notches at the gate vias** in the same run. A 0.4 um landing on the 0.29 um gate bar left a notch at every gate pin, and even a bare 0.26 um via did so where the bar narrows to 0.2 um between fingers. The gate via now sits without a landing on the bar's widening over a finger's poly contact.
- **Metal3 spacing of 0.18 um** between the bleed resistor's strap and the bleed source's strap where both land on the SP and SN buses, and later between a dummy HBT's base strap and the XMKT source strap on VSS. The bleed resistors moved out to 24.6 um from the centre line and XMKT to 36 um, and since the tail was turned, to 44.5 um.
- **NWell spacing of 0.40 um** when the clamps were tried at 20 fingers in a scratch copy, because the clamp stood at a fixed centre and grew into the cascode's n-well. The clamp is now placed 2 um from the cascode's n-well with its pins on the side facing it, and the devices beyond it follow, so 8 to 24 fingers pass drc and lvs with only the two size variables and the schematic changed. This was checked again on the quad-emitter row at 8 and 24 fingers (scratch copies, `signoff run signoff/core.toml --only drc,lvs`). The turned row that replaced it takes its finger widths and counts from em_w, cascode_w, clamp_nf and cascode_nf, but its bar places are set for fingers of 40 to 44u, and only 40u, 40.6u and 44u have been drawn.
- **The gain bench stopped on the extracted core** with "no such vector as 'vce_pair'" (`signoff sim signoff/core.toml gain --corner typical`). LVS matches the four gm units of each side as symmetric, so it cannot give their emitter nodes the schematic's names, and the extraction kept the npn cell's own emitter label. The bench probes EGP1. The emitter straps are now labelled EGP1 to EGP4 and EGN1 to EGN4.
- **Extraction ran for 13 minutes without an end** on the first drawing of the quad-emitter row (`signoff run signoff/core.toml --only drc,lvs,pex`), and the run was stopped. The kit's NMOS generator draws the Metal2 gate bar at the bottom of the device as well as at the top, and the keep-alive sink's lower bar lay on the VSS_Q bus, so VKN was shorted to VSS. The partial netlist showed every keep-alive gate on VSS. VSS_Q now runs at 41 um, below the bar.
- **Metal3 spacing of 0.09 um** in the same run, at the pull-ups, where the VCC strap rose past the gate pin. The pull-up's VCC strip now joins its n-well tap on Metal2, and one VCC strap rises from the tap on the outer side.
- **IIP3 1.3 dB down with the tail at twelve 80u fingers** (`signoff sim signoff/mixer.toml twotone --corner typical` on that drawing: -3.67 against -2.40 dBm, gain 17.62 against 17.70 dB). The wider fingers carry less current per um than the tail's 12u replica, so the tail ran about 4% low and the quad current about 8% low (load drop 0.541 against 0.587 V, gain bench at typical). The tail went to 24 fingers of 40u (see the table of tail fingers above), and later to 24 of 41.5u.
- **EMP and EMN 1.3 fF up with five EMP bars** on the first drawing of the turned quad-emitter row (50.2 and 49.1 fF against 48.9 and 47.8 fF, `signoff extract signoff/core.toml`). Each bar crosses the cascode's CP strips and both n-wells. Three bars took the nodes to 48.8 and 47.7 fF, and the EMP line beyond the row, which carries only the sink's 0.1 mA, was narrowed from 0.5 to 0.3 um, which gave 48.7 and 47.6 fF. Three bars leave each strip at most 10 um from a bar.
- **gm pair VCE 4 to 5 mV above the narrow-finger core with the clamps at 40.6u** (commit 7914ff7, gain bench at -10 dBm with four mismatch samples: 1.422, 1.443, 1.423 and 1.441 V against 1.418, 1.439, 1.418 and 1.436 V). Sizing the clamps for their DC current left out the gate resistance of their 40u fingers, whose gates follow the quad-emitter node at the LO peaks. The clamps are now four fingers of 44u (see **Sizes against the replicas** above).
- **Metal3 spacing under 0.21 um** (six M3.b markers) when the quad-emitter row first grew to 40.6u fingers. The clamp's third VSS drop moved out with the row onto the base string's VGB drop at 47 um. That drop now stands 4.6 um beyond the row's centre instead of 4.9 um.
- **Cell 4.5 um wider** (23,979 um2) with the clamps at 44u, because the keep-alive sink and the pull-up moved out with the row past the RF capacitors. The gap from the row to the sink went from 2.5 to 1.3 um and from the sink to the pull-up from 2 to 0.9 um, which DRC passes, and the cell is back to 23,328 um2.

## Linearity of the RF path

The two-tone bench (`benches/twotone.sp`) drives tones at 2.400 and 2.405 GHz, -30 dBm available each, with the LO at -10 dBm and 2.38 GHz and the enables held active. IIP3 is taken from the worse of the IM3 products at 15 and 30 MHz, each against the wanted tone beside it, over 150 to 350 ns. To find where the IM3 arises, scratch copies of this deck put 0 V sources at the pair collectors, the quad emitters, the bleed cascode drains and the clamp drains, and read IIP3 from each current at RF (2.395 and 2.410 GHz against 2.400 and 2.405 GHz) as well as at the collectors and the IF output. Every run below is at typical, with the core as it stood before the clamp change unless the first column says otherwise.

| Run | Quad current a side (mA) | Pair collectors (dBm) | Quad emitters (dBm) | Collectors (dBm) | IF output (dBm) | Gain (dB) |
|---|---|---|---|---|---|---|
| Core as landed | 0.73 | +4.9 | -2.4 | -2.7 | -3.0 | 17.09 |
| Pair alone, quad replaced by a 1.97 V source | | +5.7 | | | | |
| Clamps removed | 0.72 | +4.6 | -0.3 | -1.2 | -1.7 | 17.73 |
| Clamps removed, bleed cascode replaced by an ideal 1.37 mA source | 0.72 | +4.2 | +2.0 | -0.8 | -1.3 | 17.87 |
| Ideal 0.3 mA sink on each quad-emitter node | 1.02 | +5.5 | +1.7 | 0.0 | -0.6 | 17.25 |
| Ideal 0.2 mA into each quad-emitter node | 0.53 | +3.8 | -5.9 | -6.0 | -6.1 | 16.83 |

What we read from these runs:
- The pair is not the limit. On its own it gives +5.7 dBm, and +3.8 to +5.5 dBm in the circuit, where the node's 23 mV of swing reaches its collectors.
- The quad-emitter node sets most of the IM3. Two tones swing each side of the pair by up to 0.33 mA against 0.73 mA of quad current, so the quad's emitter resistance swings with the signal, and the share of RF current lost to the node's capacitance swings with it. Between the pair collectors and the quad emitters IIP3 falls by 7.2 dB as landed, by 4.9 dB without the clamps, and by 2.1 dB with neither clamps nor bleed cascode drains on the node.
- The quad current is the strongest lever, 2.4 to 3.1 dB of IIP3 for each 0.2 to 0.3 mA (0.53, 0.73 and 1.02 mA give -6.1, -3.0 and -0.6 dBm).
- The clamps cost more IIP3 than their small-signal capacitance suggests. A lone clamp at its bias loads the node with 129 fF at 2.4 GHz with its well on the node and 71 fF with its well on VCC (scratch .ac of one 160u device, typical), but moving the well only gave 0.1 dB of the 1.3 dB that removing the clamps gives (see the clamp entry above). We read this as the clamp sitting just below conduction, where its capacitances depend strongly on the node voltage.
- Commutation and the IF amplifier take 0.3 dB each as landed, but 2.9 and 0.5 dB once neither clamps nor bleed drains load the node, so the quad's own distortion is next in line once the node is mended.

The IM3 grows faster than third order at this level. With the new clamps at typical, tones of -35 dBm each give 0.053 and 0.057 mV of IM3 against 0.376 and 0.377 mV at -30 dBm, 16.4 to 17.0 dB for 5 dB of input, so the intercept read at -35 dBm is 0.7 dB higher (-1.9 against -2.6 dBm, scratch copies of the two-tone deck with the tone amplitude scaled). At -40 dBm the products (2.4 and 6.0 uV) sit at the level of the other odd-order bins of the deck (about 10 uV at 10 and 35 MHz), so no figure is taken there. Every IIP3 in these notes is quoted at -30 dBm a tone.

For the real-number model this means:
- The transconductor's gm and third-order term come from the current into the quad emitters in a large-signal run of mixer_core with its quad, bleed and clamps in place and the LO running, at each corner. A DC sweep or a held-node run of the pair reads about 8 dB high.
- The large-signal limit of the signal current is fitted to a separate single-tone run at -10 dBm, because the quad carries more than its standing current at large signal (see the compression entry below).
- The loss of commutation and the IF amplifier is not negligible, so the model's IIP3 is checked against the two-tone bench's figure at the same corner.

- **Model IIP3 1.5 dB above the transistors with g3 from the quad emitters.** On the drawn core the model bench's core run (two-tone deck with 0 V senses at the quad emitters and collectors, typical) gives IIP3 of -1.15 dBm from the emitter current, -2.13 dBm from the IF current at the collectors and -2.40 dBm at the IF output. With g3 fitted at the emitters (-0.0265 S/V2) the model gave -0.92 dBm against -2.40 dBm, because its quad commutes ideally and the 1 dB that the quad adds was lost. The model bench now refers the collectors' IM3 back through the wanted tones' conversion and the cubic law, which gives g3 = -0.0332 S/V2 and a model IIP3 of -1.94 dBm. Of the remaining 0.5 dB, 0.25 dB is the IF amplifier's own IM3 (collectors against output in the same run), and the rest was not broken down. gm still comes from the emitter current.
- **The model compressed 2 to 3 dB more than the transistors at -10 dBm.** The model clipped the signal current hard at twice the quad current, while in the transistors the bleed cascode gives up current as the quad-emitter node rises, so the quad can carry more than its standing current. The gain bench at typical and 125 C gave 17.06, 16.57 and 14.61 dB at -30, -15 and -10 dBm (`signoff sim --at rf_emf=0.159,0.283` at commit d0e4d80, extracted core), 2.45 dB of compression, against 5.2 dB for the model at typical and 27 C (Model sweeps, at commit 777d716). A chip simulation of blocking with that model would have been 2 to 3 dB pessimistic at -10 dBm.

  The model bench now takes its own transistor point at each corner: the gain bench's deck with static enables and rf_emf = 0.283 V (-10 dBm available), run from the operating point for 100 ns, with the gain read over 50 to 100 ns. In the model the clip became a Rapp limit of smoothness 4, i / (1 + (i / IL)^8)^(1/8). The limit current IL is fitted so that the model's gain falls from the -30 dBm pin amplitude to the -10 dBm one by as much as the transistors' gain does, so the model's gain at -10 dBm sits as far from the transistors' as it does at -30 dBm. IL comes out at 2.8 to 3.1 times the standing quad current. The limit's first term is of ninth order, so the IM3 at -30 dBm a tone still comes from gm3 alone. In the model's own equations at the typical parameters, a smoothness of 2 (fourth power) would have lowered IIP3 by about 0.4 dB and a smoothness of 3 by about 0.03 dB, at the same compression at -10 dBm.

  Without the hard clip, the cubic gm v + gm3 v^3 folds back beyond its turning point sqrt(gm / (-3 gm3)), which lies at 0.34 V at the pins at typical (about -8 dBm), and the clip had hidden this. The model now holds the drive at the turning point, so its current never falls as the RF rises. Where the transconductor alone compresses more than the transistors, no limit can help and the fit returns 1 A, in effect no limit. This happens with the planted fault bleed_replica_degeneration (typical, gm3 = -0.38 S/V2, -10 dBm gain 6.54 dB against 12.39 dB for the transistors), where the bench still completes and the IIP3 row fails at -13.32 dBm (scratch copy with the fault's patch, `signoff sim signoff/mixer.toml model --corner typical`).

  | Figure | typical | slow | fast |
  |---|---|---|---|
  | Model gain at -30 dBm, hard clip (dB) | 17.677 | 17.911 | 16.957 |
  | Model gain at -30 dBm, soft limit (dB) | 17.677 | 17.911 | 16.957 |
  | Transistor gain at -10 dBm (dB) | 15.181 | 15.323 | 14.461 |
  | Model gain at -10 dBm, hard clip (dB) | 12.68 | 12.40 | 12.40 |
  | Model gain at -10 dBm, soft limit (dB) | 15.138 | 15.276 | 14.422 |
  | Model IIP3, hard clip (dBm) | -1.943 | -2.269 | -2.348 |
  | Model IIP3, soft limit (dBm) | -1.946 | -2.272 | -2.351 |
  | Limit current IL (mA) | 2.154 | 2.005 | 2.254 |
  | Standing quad current a side (mA) | 0.728 | 0.642 | 0.794 |

  The soft-limit figures are from `signoff sim signoff/mixer.toml model --corner CORNER` at commit 3c6e37e (24 Dec 2026), and the hard-clip figures from the same command on a copy of commit e32f219, in both cases with the extracted core. The hard-clip model has no -10 dBm run of its own, so its gain there comes from the model of e32f219 in Icarus with that commit's parameter files, driven with the pin amplitude of the 3c6e37e transistor run.

  The 100 ns length of the -10 dBm run comes from runs of the same deck to 450 ns at typical and 200 ns at slow and fast. The gain over 50 to 100 ns lies within 0.001, 0.006 and 0.000 dB of the gain over the last window of those runs, and it wanders by about 0.004 dB from window to window at slow. A window from 30 ns would read up to 0.009 dB high at slow, and one from 10 ns up to 0.014 dB high. The longer runs took 368 s of CPU for 450 ns at typical, and 199 and 142 s for 200 ns at slow and fast, so the 100 ns run costs about 1.2 to 1.7 CPU-minutes a corner. It runs beside the core run after the -30 dBm gain run, and with it that chain of runs is about as long as the core run.

  The parameter files in model/params predate the limit current, so the model and the logic bench refuse them until `make model-params` writes them again. The logic bench passed with the typical parameter file of the 3c6e37e run (`sh benches/logic.sh +params=...`, failures 0, unknown outputs 0), and `make sweeps` ran through on the three files of those runs, copied in as `make model-params` copies them, in a scratch copy.
- **The model bench could not build the model in CI.** Its compile list named the sequencer's source but not the clock-gate module that the sequencer had since taken on, so the model rows had no value in the CI run of commit c4170eb, and the planted fault on the model row failed without its patch too. The model and the sweeps now build from one list in the model bench's script (model/model.py), and tests/test_model.py builds the model from it.
- **VCE through a wake-up with the LO running.** The headroom bench wakes the circuit with the LO stopped, so it cannot show a quad or gm pair pushed by the carrier while its biases settle. The mixer bench runs LO and RF at -30 dBm from its start, through power-down, PD's fall at 50 ns and the whole wake-up, and prints the largest quad and gm pair VCE over that run. At slow and 3.6 V they are 0.969 V and 1.139 V, 0.53 and 0.36 V inside 1.5 V (`signoff sim signoff/mixer.toml mixer --corner slow --at vdd=3.6` at commit 35a040b, 23.9 minutes). The pair's peak equals that of the gain bench with static enables at the same corner and supply (1.139 V, slow_cold_high in doc/crossings.md), so the wake-up adds nothing to it. With a margin above 0.1 V the run is a record and not a row; the 1.5 V rows stay on the headroom bench, which adds RF at -10 dBm.

## Crossed corners

`make crossings` runs the loop, noise, gain and pdcur benches at eight crossings of the specification's ranges and the headroom bench at the two crossings at 3.6 V, and doc/crossings.md records every figure of the last run (commit 35a040b, with the resized extracted core).

- **Tail out of saturation at slow process, 125 C and 3.0 V.** The tail node sits at 0.31 V and the conversion gain falls to 15.84 dB, against 17.12 dB at typical (gain bench, slow_hot_low, make crossings of de6781b, schematic core). It still meets the 12 dB row, so the tail was left as it is. With the resized extracted core the tail node sits at 0.30 V and the gain is 16.94 dB there (make crossings of 35a040b).
- **IF short held by slow MOS with fast rppd only.** The weak NMOS output switch (see the IF amplifier notes) showed only where res is bcs and the MOS are ss. Scratch corners of the NMOS-only version gave -22.1 dB with res bcs alone, -26.3 dB with cap bcs or hbt bcs alone, and -27.2 to -31.3 dB for the slow corner at -40, 27 and 125 C and 3.0 or 3.6 V (loop bench, short_gain_db). No `at` condition on the locked corners reaches that case, so it is held by the crossings record rather than by a row.
- **The record step refused the crossings run of the landed circuit.** crossings/write_doc.py required every run to name the same cells as schematics and stopped otherwise. Once pdcur took in the routed sequencer's standard cells, its runs named those cells too, so all 34 simulations ran and no record was written. The record now quotes signoff's statement of the simulated views in each bench's section, with the corners where runs differ, and says so where mixer_core ran as a schematic. tests/test_crossings.py runs it on hand-made logs in which gain and pdcur name different cells.

## Simulation

- **CPU time of the whole circuit.** With reltol=1e-4, the XSPICE sequencer (which forces trtol to 1) and the 2.4 GHz carrier, ngspice took 3 ps steps and 7 minutes of CPU for 600 ns at typical. With reltol=1e-3 (the ngspice default) the median step is 8 ps and the same run takes 4 minutes. Every bench now runs at reltol=1e-3.

- **IIP3 moved by 4.5 dB with the measurement window.** With the LO pulse period of the gain bench (420.17 ps, 2.379988 GHz), the IF tones sit 12 kHz off their 5 MHz bins, and each 197 mV wanted tone leaks about 0.5 mV into the IM3 bins of a 200 ns window. As the window start moved in 25 ns steps, the 15 MHz product read 0.30 to 0.86 mV, so IIP3 from that product read -1.9 to -6.4 dBm and from the worse product -3.7 to -6.9 dBm (scratch two-tone deck run to 805 ns, typical), which is where the -4.6 dBm first quoted for the transistors came from. The two-tone deck now gives the LO period to 1e-8 (420.16807 ps), and the IM3 stays between 0.388 and 0.393 mV for every window start from 70 ns on (IIP3 -2.98 dBm from 150 ns). A 50 ns gain window puts the 20 MHz tone only 0.0006 of a bin off, so the gain benches keep 420.17 ps.
- **Operating point failed at slow in the core's sign-off run** once the clamps went to 44u (`signoff run signoff/core.toml -j 2` at commit 0bdc8a8, gain bench at slow: gmin stepping, source stepping and the transient operating point all failed), while typical and fast passed. The circuit was not at fault, since moving the tail or clamp width by 0.1u let it converge. KLU has no absolute pivot tolerance, and its gmin stepping failed for 13 of 50 cores whose tail or clamp width was moved in 0.01u steps (scratch .op of the slow gain deck), and for 1 of 20 at typical. Sparse converged for all 50. Finding the operating point with Sparse and switching to KLU for the transient is not enough, because the transient takes its own operating point from a cold start: on the second supply mismatch sample at typical, KLU failed there after Sparse had converged, and the deck on KLU throughout failed as well. The gain, two-tone and supply decks, which start with the enables on, are back on Sparse throughout. Their figures at typical are the same to the last printed digit (17.756 dB gain, -1.901 dBm IIP3), and they take more CPU: 158 against 117 s for the gain bench and 207 against 163 s for the two-tone bench at typical, and 17.5 against 12.3 minutes for the four samples at -10 dBm (each pair on the same machine under similar load). The headroom, mixer and pdcur decks start in power-down and keep KLU. Their operating points converged at all three corners with the resized core (scratch .op of each run deck), and their transients were not run. They went to Sparse later (see "Operating points that rest on rounding").

- **The LO-range run at fast, -4 dBm and 3.6 V stopped.** With RF at -10 dBm, ngspice gave "timestep too small" at 3.6 ns, naming the clamp replica's HBT (XQCR) in bias_bank (`make lo-range` at 35a040b). The same bench ran at -4.2 dBm (1.306 V largest VCE) and at -4 dBm with RF at -30 dBm, and stopped at 30 ns at -3 dBm with RF at -10 dBm (scratch `signoff sim` runs at fast and 3.6 V). In these runs it came only with a strong LO and a strong RF together. One possible path: the clamps' gate line, which the replica drives, takes a kick from the quad-emitter nodes through the clamps' gate-drain capacitance, but that is a reading of the netlist, and no run has yet shown the replica's node voltages up to the stop. The cause is open, so the datasheet states the LO range at fast only up to -7 dBm. With the sine LO at its true power the same point ran through on the gain bench's 10 ps limit, and the range is -16 to -4 dBm at every corner (`make lo-range` at 43d74cc). The stop belongs with the Newton failures of a wide step across a limiter edge (see "Sine LO and the cost of the I/Q rows").
- **The device that ngspice names is not the cause.** The LO-range case that stopped at fast (LO at -3 dBm in a scratch run, stopping 30 ns in) was run again with a 0.15 pF MIM from the clamp replica's base to VCC, and again with one from its emitter to VCC. Both stopped at the same time, now naming the limiter's input HBT. The replica's base, emitter and gate nodes were saved up to the stop and moved by under 20 mV, with nothing growing. The stop comes at an LO edge with both the LO and RF strong, in the fast HBT models at 125 C, and its cause is open. Neither capacitor was kept.

- **Operating points that rest on rounding.** The CI run of 142c9a0 ended SIGNOFF FAIL: the divider bench at typical gave no time points after 11 s of CPU, so the divider rows had no figure there. The same deck, with the same netlist, converged on this machine in the CI run of 2eb1c45 and again in a single run, so the failure came from the other machine's rounding. To measure how near each operating point stands to such a failure, each deck's run deck as signoff writes it was copied with its control block cut to a bare `op`, and run again at each CI condition with the temperature moved by 0 to 0.1 K and the supply by 0 to 0.3 mV, tens of times (scratch ngspice runs on one extraction of the core). On KLU the mixer, headroom, headroom_rf and pdcur decks, which start in power-down, failed some of these, and so did the divider deck; iq_pdcur did not. Where a run failed, the log shows a singular matrix on an internal node of an rppd resistor or of a PSP transistor, then NaN in ngspice's temperature limiting, after which gmin stepping, source stepping and the transient operating point all fail. On Sparse the mixer deck at typical failed as well, and the headroom deck once. In power-down two nodes of bias_core_bias were left to junction leakage: QTH's emitter TE, below its open switch, and the replica's emitter ECR, above PMOS diodes whose gate and drain sit at VCC. Two 0.5u PMOS pull-ups on EN now hold both at VCC in power-down, where QTH and XQCR are then off with no bias, and every deck runs on Sparse. The runs that failed, of those tried, before and after the pull-ups:

  | Deck, CI condition | Before, KLU | Before, Sparse | Pull-ups, KLU | Pull-ups, Sparse |
  |---|---|---|---|---|
  | divider, typical | 6 of 120 | 0 of 120 | 1 of 30 | 0 of 30 |
  | divider, fast | 8 of 60 | 0 of 60 | 6 of 30 | 0 of 30 |
  | divider, slow at 3.0 and 3.6 V, typical at 3.6 V | 5 of 180 | 0 of 180 | | |
  | mixer, typical | 15 of 50 | 7 of 20 | 1 of 60 | 0 of 50 |
  | mixer, slow and fast | 0 of 100 | 0 of 40 | 2 of 60 | 0 of 60 |
  | pdcur, fast | 2 of 30 | 0 of 60 | 1 of 30 | 0 of 30 |
  | headroom, slow at 125 C | 1 of 20 | 0 of 60 | 16 of 30 | 0 of 30 |
  | headroom, typical | 1 of 20 | 1 of 60 | 0 of 30 | 0 of 30 |
  | headroom, slow at -40 C and fast | 0 of 40 | 0 of 100 | | 0 of 40 |
  | headroom_rf, slow at 125 C | 1 of 20 | 0 of 60 | 16 of 30 | 0 of 30 |
  | iq_pdcur, fast | 0 of 50 | 0 of 20 | | 0 of 20 |
  | divider_wake, three corners | | 0 of 60 | | 0 of 60 |

  The failures fall in bands of temperature a few millikelvin wide, and the supply moves them little, so the table gives their rate and not a bound. The figures did not move: the divider bench at typical on Sparse read the same digits as on KLU, and took 7.2 against 6.2 CPU-minutes for its two runs; headroom_rf at slow, 3.6 V and 125 C read 1.465771 V on Sparse and on KLU (13.0 and 10.5 CPU-minutes, side by side), and 1.465736 V with the pull-ups; the mixer bench at typical read the same gain, power and short ratio on both solvers (11.5 and 9.6 CPU-minutes) and with the pull-ups, and the wake-up gain error 0.000206 dB; divider_wake at fast read 1.0588 V and pdcur at fast 1.6836 uA with the pull-ups (`signoff sim` on scratch copies). The iq deck, on Sparse with the enables on, failed 1 of 20 at slow, 3.6 V and 125 C (the condition of the row iq_vce_max_slow_hot) before the pull-ups and 2 of 20 with them (1 of 40 with a 1 pS shunt on every node), and none of 80 at typical, slow and fast, so its operating point keeps a small risk of the same kind, whose cause is open. The CI run of 25da812, with the pull-ups and every deck on Sparse, ended SIGNOFF PASS with every row met and all four planted faults caught, and every figure without mismatch read as in the run of 2eb1c45 to the digits the README prints. The added devices, two in each clamp reference, drew new mismatch values for every sample, so the mismatch rows moved: the supply tone's worst sample read 0.49 mV (0.37 before), the gm pair's 1.450 V (1.444) and the image rejection's 35.7 dB (39.0), all within their limits. The run took 488.5 CPU-minutes against 365.4 for that of 2eb1c45 (README, CPU time).

### Cost of sign-off

The CI run of commit e32f219 spent about 560 CPU-minutes in simulation, with the mixer bench's three wake-ups, the supply row's 20 whole wake-ups and the headroom decks taking three quarters of it. After the levers below, the CI run of d100f50 spent 214 CPU-minutes and took 27.9 minutes (README, CPU time). Device evaluation is about 80% of every run, so the levers below cut either the simulated time, the number of time points, or the devices evaluated at each one. Every row, corner, mismatch sample and fault stayed. Each lever was checked against the setting before it on the same circuit, and the figures it moved are given beside it.

| Lever | Bench | Before | After | Figures moved |
|---|---|---|---|---|
| Supply row from the operating point with static enables, the LO running, 200 ns | supply, one sample | 10.8 min (1.95 us, 133,000 points) | 2.2 min at 250 ns (23,000 points) | tone of samples 1, 2 and 3: 0.187, 0.232 and 0.534 mV became 0.174, 0.243 and 0.530 mV |
| No step limit below the LO's breakpoints in the headroom deck | headroom, typical, 3.6 V | 13.2 min (158,196 points) | 6.8 min (63,157 points) | every VCE within 0.2 mV (largest 1.39015 and 1.39021 V) |
| Drawn core in wide fingers, 156 MOS to 60 | gain, typical | 180.6 s | 144.1 s | see the layout notes |
| KLU in place of Sparse, kept in the mixer, headroom and pdcur decks only (see below) | gain, typical, measured before the gain deck went back to Sparse | 210.9 s | 173.8 s | none, to the last digit printed |
| PD falling at 50 ns and the settled windows 0.15 us apart (2.35 us in place of 2.7 us) | mixer, typical | about 50 min (the review's CI run) | 37.6 min | gain 17.68 against 17.68 dB, power 36.63 against 36.6 mW, wake-up errors under 0.0002 dB and mV in both |
| trtol kept at 7 beside the sequencer's XSPICE devices | mixer, typical | 22.7 min (398,237 points) | 18.5 min (303,322 points) | gain 17.665 to 17.704 dB, LO amplitude 0.3795 to 0.3811 V, power 36.457 to 36.445 mW, wake-up errors 6e-5 to 1e-4 dB and 0.00019 to 0.00018 mV |
| The model bench's -30 dBm gain over 50 to 100 ns in place of 200 to 250 ns | model, typical | | 4.5 min for the whole bench | its transistor gain 17.704 dB against the gain bench's 17.7038 dB on the same core |
| A 20 ps step limit in the mixer bench in place of 10 ps, withdrawn (see below) | mixer, typical | 20.8 min (303,321 points, CI run of 9cad8d5) | 11.6 min (214,619 points) | gain 17.756 to 17.658 dB, LO amplitude 0.3810 to 0.3847 V, power 36.851 to 36.831 mW, wake-up errors 1.3e-4 to 2.4e-7 dB and 0.00026 to 0.00029 mV, quad and pair VCE 0.9637 and 1.0401 to 0.9644 and 1.0429 V, IF short ratio 0.01199 in both |
| The supply tone over 50 to 150 ns in place of 100 to 200 ns | supply, 20 samples | 32.7 min (CI run of 9cad8d5) | about 25 min | worst sample 0.5265 to 0.5326 mV, every sample within 6.2 uV |
| The two-tone window from 100 ns, a 305 ns run | twotone, typical, slow, fast | 10.9 min for the three (CI run of 9cad8d5) | about 9.4 min | IIP3 -1.901, -2.007 and -2.438 dBm to -1.881, -1.993 and -2.420 dBm, gain unchanged to 0.001 dB |
| The model's core run with the same window | model, typical | 4.61 CPU-minutes for the whole bench, unloaded (`signoff sim` at 330804f) | | model IIP3 -1.346 to -1.321 dBm, its transistor IIP3 as the two-tone bench's, gm unchanged, gm3 0.5% smaller |

- **The supply tone from the operating point** differs by up to 7% a sample from the tone measured after a whole wake-up, with the same mismatch draws (the IF offset of sample 2 reads 5.29 mV against 5.26 mV). The tone from the operating point is settled to within 6 uV from 50 ns on, so the difference lies in the state after the wake-up and not in the new run's settling. The worst of the three samples run both ways moved by 0.004 mV.
- **The headroom deck took 20 ps steps through 2.15 us of wake-up with no carrier.** With no step limit, the LO pulse's own breakpoints and the truncation error set the step from 2.15 us on. trtol at 7 in this deck as well halved its time points again but moved the VCE peaks by up to 4.6 mV (the pair's at -30 dBm), because a coarser step misses the top of each peak, so the deck keeps trtol at 1.
- **KLU failed where Sparse converged.** KLU's operating point with the enables on failed for 13 of 50 slightly resized cores at slow, and its transient failed on one supply mismatch sample (see the entry above), so the gain, two-tone and supply decks stay on Sparse. The mixer, headroom and pdcur decks start in power-down, where every run so far converged on KLU. They have since gone to Sparse as well ("Operating points that rest on rounding").
- **A 20 ps step limit in the mixer bench, withdrawn.** At typical the 20 ps step read the gain 0.1 dB low, as the kit's note gives for the gain bench, and left the wake-up errors under 1e-4 dB, because they compare windows of the same run. With no step limit below the LO's breakpoints (1 ns, as in the headroom deck) the run took 8.7 minutes, but the gain read 0.34 dB low and the wake-up gain error rose to 0.049 dB from window-to-window noise (scratch copies of the deck at typical, commit eb4c6c7). In the CI run of 330804f the 20 ps deck stopped at fast, 310 ns into the run, with ngspice's "timestep too small", naming the clamp replica's HBT in bias_bank, so three mixer rows had no figure there. The mixer bench went back to 10 ps, on which every corner has run in every CI run so far. That CI run took 22.9 minutes and 170 CPU-minutes of simulation with the fast mixer run stopped early, so the 20 ps step would have met both targets of the cost of sign-off.
- **The supply tone from 50 ns.** The first 150 ns of a 200 ns run are the whole of a 150 ns run, because the step limit, not the stop time, sets the steps. The tone read from 50 to 100 ns of the CI run's 20 waveforms, against the one from 100 to 150 ns, moved by at most 6.2 uV a sample. Two samples run to 150 ns gave the same figures to the last digit printed (0.14153 and 0.37322 mV, `signoff sim --samples 2` at 330804f).
- **The two-tone windows from 100 ns.** Read from the CI run's 355 ns waveforms, a window from 100 ns gives IIP3 0.014 to 0.020 dB higher than one from 150 ns at the three corners, because the IM3 products keep settling by about 0.5% over that time. A 305 ns run at typical gave the same figures as the reading of the longer waveform (`signoff sim` at 330804f). The model's core run uses the same window, and its IIP3 rose by 0.025 dB at typical.
- **The gain bench stays at 250 ns.** The gain settles to 0.0005 dB within 50 ns of the operating point, but at -10 dBm the pair's VCE peak still creeps up by about 0.4 mV every 50 ns (1.4469, 1.4475, 1.4480 and 1.4483 V over the four IF periods from 50 ns, slow, 3.6 V), and the mismatch row reads that peak.
- **The configurations run side by side.** The core's six gain runs take about 12 minutes and fit beside the mixer configuration's three wake-ups, which set the wall time with the model fault's reruns after them.

### Sine LO and the cost of the I/Q rows

The CI run of commit e014d0f, the first with the I/Q rows, spent about 500 CPU-minutes in simulation and took 68 minutes on 8 cores (README, CPU time). Every bench now drives its LO with a sine at its true available power, which puts no breakpoints into the run, and the levers below were taken on top of that. Each was measured on `signoff sim` runs or hand reruns of their decks at commit 7b232ee, on this machine and under similar load, so CPU times of different runs agree to about 10%.

| Lever | Bench | Before | After | Figures moved |
|---|---|---|---|---|
| Sine LO in place of the 0.2 V trapezoid | gain, typical | 32,136 points (CI run of e014d0f) | 25,009 points, 137 s | the LO is now the true -10 dBm, so every figure moved (see below) |
| Each finger group of the drawn core as one device (60 MOS to 13) | gain, typical | 137.0 s | 103.3 s (same machine, side by side) | none to 1e-9 V; gain 17.7344 dB in both |
| KLU with a 1 pS shunt on every node in place of Sparse, withdrawn from the iq deck (below) | iq, typical | 453 s | 223 s, the same 30,020 points and 113,008 iterations | none to the printed digits |
| The same | divider, typical | 373 s user time | 232 s | none |
| Both cores merged as above, on KLU | iq, typical | 223 s | 180 s | none to the printed digits |
| Everything above, in CI | whole CI run | about 500 CPU-minutes, 67.9 min (e014d0f) | 268 CPU-minutes, 36.8 min (8c294bc) | see the README's results |
| A 15 ps step limit in the mixer bench in place of 10 ps | mixer, fast | 991 s (236,150 points) | 683 s (157,985 points) | gain 17.021 to 17.013 dB, LO amplitude 0.3673 to 0.3720 V, pair VCE through the wake-up 0.9693 to 0.9709 V, power 41.520 mW in both, wake-up errors 2.8e-7 to 2.7e-7 dB and 5.5e-5 mV in both |
| The transistor IIP3 row from the model bench's own two-tone run | twotone | 11.7 CPU-minutes in CI | 0 (make twotone) | none, the model's core run is the same deck |
| A 10 ps step limit in the supply deck in place of 20 ps | supply, sample 2 | 7,512 points, 41 s | 15,009 points, 77 s | the tone stopped wandering (below) |
| A 5 ps step limit in the model's two-tone core run in place of 10 ps | model, typical | 145 s for the core run | 355 s | transistor IIP3 -2.97 to -2.17 dBm (below) |

- **Why the step limit binds at a sine LO's edges.** A 20 ps step across one of the limiter's edges at fast failed Newton, and ngspice then cut the step by eight each time down to 1e-21 s without converging, so the run stopped with "timestep too small" (mixer bench at 755 ns, naming the limiter's input HBT; gain bench at -4 dBm in 0.43 ns). A breakpoint that forced a fresh 4.3 ps step from the same accepted point went through that edge and stopped at the next one. The bank's replica, which ngspice named in other runs, moved by under 1 mV up to the stop. A Gummel-Poon replica, self-heating off in all 23 HBTs (which also removes the NaN and singular-matrix warnings of the fast operating point), no core dummies, gmin and abstol changed, KLU, trtol of 2 or 4 and smaller limiter loads all stopped the same way. Only trtol=1 went through at 20 ps, on as many points as 10 ps takes. Our reading of ngspice's source is that a retry after a failed step evaluates the compiled PSP and rppd models from the failed iterate, which would explain why no shorter retry converges, but no run isolated it. The divider's latches stop the same way at 7 ps and above, so the I/Q decks keep 5 ps, and the gain bench keeps 10 ps because it stopped at fast on 20 ps (at 154 ns) and at -4 dBm on 15 ps.
- **The headroom deck stopped at fast and slow with the sine.** Its LO and RF start at 2.15 us after a wake-up taken on 1 ns steps. A sine has no breakpoint where it starts, so the first step into the carrier could be 1 ns long, and at fast and slow it failed there as above (2.1497 us). A pulse source now puts a breakpoint at 2.15 us. Both corners then ran through (69,592 and 59,735 points, largest pair VCE 1.304 and 1.434 V at 3.6 V).
- **The model's gain tracked the netlist at 20 ps.** The model bench's -30 dBm gain run read 17.720 dB with the finger-by-finger core and 17.677 dB with the merged one at a 20 ps limit, though the two netlists give identical waveforms at 5 ps. The model's gain and strong-RF runs stay at 10 ps.
- **Mismatch of the merged core.** The kit scales each MOS's mismatch by 1/sqrt(m l w), so a merged device of m fingers draws one value with the spread of the m fingers together. The statistics are those of the finger-by-finger netlist, but the draws differ, so each mismatch sample reads another figure than before (supply sample 2: 0.378 mV finger by finger, 0.291 mV merged).
- **KLU needs the shunt, and is not enough everywhere.** KLU alone failed the iq deck's operating point at slow. With 1 pS from every node to ground (3.3 pA at VCC) it converged at every corner and on the ten mismatch samples in runs on this machine, and the figures match Sparse's. In the CI run of 43b9b03 the same deck's operating point failed on 5 of its 16 runs (typical, slow, fast, fast at 3.6 V and sample 7). That run's fresh extraction had named the core's internal nets in another order than the one the earlier runs used, and nothing else in the deck differed, which suggests that KLU's operating point here rests on the order of the netlist. The iq deck is back on Sparse (CI run of 8c294bc, 82.4 CPU-minutes for the 16 runs against 47.2 for the 11 that ran on KLU). With the same shunt the divider wake-up deck's operating point failed at fast, and the supply deck's on samples 7 and 8 of its 20 (that sample 2 ran, 63 s against 77 s on Sparse, with the same tone), so both stay on Sparse, as do the gain and model decks, whose rows were not run on KLU.

### Convergence of the step limits

Each step limit was checked against a run at half the step and one at reltol=1e-4, at typical unless stated (`signoff sim` and hand reruns of its deck at commit 7b232ee). The sine LO makes the integration error show up in the small figures, because the steps no longer fall at the same phase of every LO period.

| Bench and figure | Chosen setting | Half step | reltol=1e-4 | Reference |
|---|---|---|---|---|
| gain: conversion gain (dB) | 17.734 (10 ps) | 17.744 (5 ps) | 17.711 | 17.744 (5 ps at 1e-4) |
| gain: LO amplitude at the quads (V) | 0.3909 | 0.3838 | 0.3871 | 0.3838 |
| gain: largest pair VCE (V) | 1.0403 | 1.0385 | 1.0398 | 1.0385 |
| transistor IIP3, two-tone core run (dBm) | -2.17 (5 ps) | -2.02 (2.5 ps) | not run | -1.97 (trap, 2.5 ps) |
| supply: IF tone, sample 2 (mV) | 0.3777 (10 ps) | 0.3777 (5 ps) | 0.3977 | |
| headroom, 3.6 V: largest quad / pair / limiter VCE (V) | 1.2831 / 1.3823 / 1.0152 (no limit) | 1.2835 / 1.3821 / 1.0143 (20 ps) | 1.2919 / 1.3830 / 1.0194 | |
| mixer, fast: gain (dB) | 17.013 (15 ps) | 17.021 (10 ps) | not run | |
| iq: worse gain (dB) | 17.7702 (5 ps) | 17.7736 (2.5 ps) | 17.7656 | |
| iq: LO amplitude (V) | 0.3793 | 0.3768 | 0.3789 | |
| iq: largest VCE (V) | 1.2661 | 1.2637 | 1.2659 | |
| iq: phase error (degrees) | 0.00017 | 0.00022 | 0.0026 | |
| iq: image rejection without mismatch (dB) | 106.9 | 106.6 | 92.7 | |

- **The tolerance is not the tighter setting.** At 5 ps the gain bench reads 17.744 dB at both tolerances, but at 10 and 20 ps reltol=1e-4 read lower than 1e-3 (17.711 and 17.601 dB against 17.734 and 17.720 dB). At 1e-4 the truncation error cuts the step unevenly below its limit (33,810 points at 10 ps against 25,009), and the gear integration loses accuracy where the step changes, so a tighter tolerance at a wide limit is further from the 5 ps figure, not nearer. The 5 ps run is the reference here. The gain figures carry a spread of 0.03 dB from the step and tolerance, and the LO amplitude at the quads reads 7 mV high at 10 ps.
- **Two tones need 5 ps.** The IM3 products are about 0.33 mV against 210 mV tones. With gear they read 0.42 mV at 10 ps and 0.35 mV at 5 ps, so the transistor IIP3 read -4.61, -2.97, -2.17 and -2.02 dBm at 20, 10, 5 and 2.5 ps, and with trap -2.59, -2.01 and -1.97 dBm at 10, 5 and 2.5 ps. The model bench's core run holds 5 ps, and its transistor IIP3 reads 0.2 dB below the 2.5 ps figure. The twotone deck's CI figure of -1.88 dBm at 10 ps came with the trapezoid's breakpoints, which put points at every LO edge.
- **The supply tone wandered at 20 ps.** With the sine LO and the 20 ps limit, the second mismatch sample's tone read 0.80, 0.74, 0.46 and 0.11 mV over the IF periods from 25 to 100 ns, and a 300 ns run kept wandering between 0.11 and 0.89 mV, with a -40 mV IF offset under it. At 10 ps the same sample reads 0.3777 mV within 1 uV from 50 ns on, with the LO starting at either phase, and 0.3777 mV at 5 ps.

## Plots and records

- **The compression plot had no axes or text.** model/plot_compression.py wrote the PNG pixels itself and could draw lines only, so doc/model_compression.png had no tick labels, units, legend or title. The wake-up plot's script imported matplotlib, which no install step provided, and read a raw waveform file that is never committed. Every plot is now drawn by doc/plots.py with matplotlib, which `make setup` installs from requirements.txt, from a small table under doc/data whose first lines name its generator and run. `make wakeup` reduces the mixer bench's waveforms to one line for each 50 ns window, and `make check` draws every plot from its committed table.
- **The layout plot's y axis read 3% long.** KLayout's view is 100 x 100 pixels until it is sized, so zooming to the 155 x 150.5 um cell widened the view to a square, and the axes spanned 155 um in y over a picture of 150.5 um. doc/plots.py now sizes the view to the picture before zooming, and tests/test_plots.py checks the extent on a 40 x 30 um test cell.
- **The test logs were not committed.** The hand-made logs of the crossings and LO-range record tests end in .log, which .gitignore leaves out, so the tests would have failed on a fresh clone for want of their inputs. .gitignore now keeps every log under tests/cases.

## IF amplifier

- **CMFB margin of 50 degrees at the slow corner** in the first cut. The CMFB loop gain spreads about 1.9 times over the corners, which pushed its crossover to 158 MHz, near the CMO pole. Rz went from 4.0 to 2.9 kohm and the PMOS sources from 1.1 to 1.2 mA. The loop bench on the whole bias network then gave 53.1 degrees at slow, and Rz of 2.4 kohm raised that to 58.9 degrees (loop bench, slow).
- **PMOS current-source headroom of 0.09 V at the fast corner.** The rppd that sets this headroom is 10% low at bcs and the saturation voltage rises at 125 C. The source and sink headroom resistors were raised to 11.5 and 13 kohm.
- **0.2 mA in a power-down block bench.** With the collector loads tied straight to VCC, current flowed through Rin, Rf and the 10 kohm loads. The core's PMOS header breaks that path, so any bench that measures power-down current must include it.

- **IF outputs kept about a quarter of the signal while SHORT was high.** The 20u switch across the outputs fought the differential loop, which kept driving the signal into its on-resistance. With SHORT held high the gain bench gave 5.93 dB against 17.11 dB released, a ratio of 0.28 (scratch copy of the gain bench with SHN high, typical). A PMOS switch across the summing nodes now closes with the output switch, so the amplifier loses its differential input and feedback and the output switch no longer works against the loop. The same scratch run gave -12.30 dB (0.034), and a mixer deck cut to 1.6 us gave 0.034 of the settled IF inside the SHORT window (typical). The summing nodes sit near VCC - 0.85 V, where an NMOS with its gate at VCC would barely conduct, so that switch is a PMOS driven by its own inverter. The differential loop gain with SHORT high stays below -27 dB, so that loop has no crossover, and the CMFB margin is unchanged (62.0 degrees at typical). The differential margin with SHORT low fell from 75.0 to 74.6 degrees from the switch's capacitance.
- **IF short weakest with slow MOS and fast rppd.** At that crossing (3.3 V, 27 C) the collector-to-output gain with SHORT high was only -22.1 dB (loop bench, make crossings), against -27 to -31 dB elsewhere. The output switch is an NMOS, and there VOCM is highest while the hv NMOS threshold, raised further by about 1.9 V of source-to-bulk voltage, leaves it little overdrive. A 20u PMOS beside it (a transmission gate) gave -26.8 dB there, but the power-down operating point then failed to converge at fast (pdcur and a cut mixer deck, timestep too small), so the NMOS was widened to 60u instead. The loop bench then gives -38.4, -39.6 and -36.6 dB at typical, slow and fast and -30.7 dB at that crossing. The scratch gain bench with SHN high gives -21.41 dB at typical (0.012 of the released 17.12 dB) and -13.81 dB at the crossing (0.020 of 16.95 dB), and the mixer deck cut to 1.6 us gives a short_ratio of 0.012 at typical and 0.014 at fast.

## LO limiter

- **Mirror ratio 17% high and amplitude 6% higher at 3.6 V** with l=0.5u mirrors, because the tail drains follow VCC. The diode, tails and the VLB sink now use l=1u, and the amplitude changes by about 3% over the supply range.
- **Output peak 10% above the plateau** with 5 kohm from the quad bases to VQB, because 1 pF and 5 kohm tilt each half period. 10 kohm brings the ratio to 1.08.
- **Tail nodes 0.25 V above VCC for about 10 ns on enable**, before the tail current builds up. The tail-gate ramp couples onto them and the LO peaks are rectified at the base-emitter junctions. It is harmless for every limit and was left.

## LO divider

The first cut of `spice/lo_divider.spice` is an input buffer pair (1.6 mA, 250 ohm loads) AC coupled to the clock pairs of two CML latches, each with 1.6 mA tails and 225 ohm loads, four 0.5 mA emitter followers and the limiter's output coupling. Every tail comes from the IBD mirror, so the currents below are those of the 59 uA that the bank's IBL output delivers into it at 3.3 V. The figures come from `signoff sim` of benches/divider.sp and benches/divider_wake.sp on the schematic at commit 532a4dc, through a scratch configuration with the corners of signoff/mixer.toml.

- **Clock pairs at 1.46 V of VCE at 3.3 V.** The clock bias string was sized for 100 uA and 1.1 V, but IBD carries about 59 uA, so VCK sat 1.30 V below VCC and the off side of each clock pair saw 1.457 V at -4 dBm (scratch run before commit 532a4dc, typical). The string now drops 1.0 V at 118 uA, which puts the clock bases near the upper pairs' emitters. The largest divider VCE is 1.30 V at typical, 1.39 V at slow and 1.17 V at fast (divider bench). Every divider HBT but the tails' is referred to VCC, so these figures hardly move with the supply.
- **LO amplitude 0.42 V at typical with 250 ohm latch loads**, against 0.38 V (scratch run before commit 532a4dc). The tails run at 1.6 mA from the 59 uA of IBD, and the 1 pF and 10 kohm coupling tilts each half period as in the limiter. The loads went to 225 ohm.
- **Self-oscillation at 16 to 20 GHz, not near 2.38 GHz.** With no LO the divider runs as a ring of two latches at 18.2 GHz at typical, 16.3 GHz at slow and 20.0 GHz at fast, with 0.15 to 0.19 V at the quad bases. The plan asks for an 18 ps latch time constant and a self-oscillation near the output frequency, and one latch delay of a quarter output period (105 ps) would need a latch several times slower. The divider divides by exactly two at 4.28, 4.76 and 5.24 GHz and -10 dBm at every corner, and at 4.76 GHz from -16 to -4 dBm, because the input buffer limits the clock from -16 dBm up. The self-oscillation was left where the latch speed puts it. Its sensitivity curve at other frequencies and input levels was not run.
- **The balanced state persists in simulation.** The circuit is fully differential, so the state with no differential voltage in either latch is a solution of the transient with a differential clock as well as without one. Both benches pull one master output for 0.2 ns after each enable to start the divider. Mismatch and noise do this in silicon.
- **Wake-up run stopped with "timestep too small"** at 161 ns (typical) and 395 ns (slow), both at 3.6 V, on a quad HBT with KLU and on an input buffer HBT with Sparse. With reltol=1e-4 instead of 1e-3 the run completed. The deck uses Sparse, and the scratch configuration that gave the figures below sets reltol=1e-4.
- **Quad bases kicked by the follower emitters on enable.** The follower emitters fall about 1 V from VCC when their sinks start, and the 1 pF carries the step to the quad bases. The follower sinks take their gate through a 20 kohm and 2 pF ramp of about 50 ns, and the follower pull-ups are weak (0.5u by 4u), so the emitters move slowly against the output coupling's 10 ns. Through power-down, wake-up and PD raised twice mid-wake with the LO at -4 dBm and 3.6 V, the largest quad VCE is 1.29 V at typical and 1.43 V at slow, and the largest divider VCE 1.20 and 1.25 V (divider_wake bench as committed with this note, one quad load, reltol=1e-4 in the scratch configuration).

| Figure | typical | slow | fast |
|---|---|---|---|
| LO at the I quad bases, 4.76 GHz, -16 / -10 / -4 dBm (V peak) | 0.396 / 0.388 / 0.385 | 0.407 / 0.408 / 0.402 | 0.377 / 0.371 / 0.361 |
| LO at the Q quad bases, 4.76 GHz, -16 / -10 / -4 dBm (V peak) | 0.396 / 0.388 / 0.385 | 0.407 / 0.408 / 0.402 | 0.377 / 0.371 / 0.361 |
| Divides by two at 4.28 and 5.24 GHz, -10 dBm | yes | yes | yes |
| Self-oscillation with no LO (GHz) | 18.2 | 16.3 | 20.0 |
| Largest divider VCE, LO running (V) | 1.30 | 1.39 | 1.17 |
| Divider supply current with IBD (mA) | 7.59 | 7.30 | 7.80 |

The supply current is above the plan's 7 mA at every corner. The input buffer can run at a lower current with larger loads, which was not tried. At fast the wake-up deck stopped with "timestep too small" at 197 ns on the bank's clamp replica XQCR, with reltol=1e-4 as well, so it has no figure there. The divider bench at 3.6 V at typical and slow, mismatch and the quadrature phase were not run.

- **The first cut's LO powers were 3 dB low.** The divider bench took 0.2 V of sine EMF as -10 dBm, but a sine from 2 x 50 ohm delivers EMF^2/(8 x 100 ohm), so its -16, -10 and -4 dBm were -19, -13 and -7 dBm. Every I/Q deck now drives 0.142, 0.283 and 0.564 V. The divider bench also moved to bias_bank_iq, wired as in the top. At the true powers the divider divides by exactly two at 4.28 and 5.24 GHz (-10 dBm) and at 4.76 GHz from -16 to -4 dBm at every corner, at the corner's own supply and at 3.6 V. The LO at the quad bases spans 0.354 V (fast, -4 dBm) to 0.429 V (slow, 3.6 V, -16 dBm), I and Q within 0.1 mV of each other. The largest divider VCE is 1.450 V at slow and 3.6 V, taken over all six runs of the bench including the one with no LO, against 1.241 V through the wake-up deck at the same corner. Which run and device give the 1.450 V was not found. The divider draws 7.28 to 7.79 mA, still above the plan's 7 mA (`signoff sim signoff/mixer.toml divider` at each corner, benches of commit 7c6d6a0).
- **Wake-up deck stopped at fast.** On a 10 ps step limit the fast run at 3.6 V stopped with "timestep too small" 177 ns in, 67 ns after bias_en, naming the input buffer's XQ0P. Every step before it was at the 10 ps limit, and the next one failed Newton at every size, so it was no error-control stop. At that moment IBD, VLB and the tails are still ramping and VLB sits only 0.14 V under VCC, so the -4 dBm peaks drive the buffer's bases above VCC and the conducting HBT saturates (base-collector forward by 0.4 to 0.5 V at 125 C). The deck now holds a 5 ps step limit, and the fast run gives 1.063 V, typical 1.269 V and slow 1.407 V, the quad's VCE in each case (`signoff sim signoff/mixer.toml divider_wake --at vdd=3.6`, 100,086 points a corner). Settling VLB ahead of the tails, which would keep the buffer out of saturation during the wake-up, was not tried, and the 5 ps figures were not checked against 2.5 ps or reltol=1e-4.

## I/Q top

- **Base bias strings for two cores.** One VGB and VQB string loaded by both cores' base current would sit about 85 and 42 mV low. The string and the clamp gate of bias_bank became the sub-block bias_core_bias, which bias_bank places once as before and bias_bank_iq a second time for the Q core. bias_bank_iq also takes a second 50 uA output from the bank's PMOS mirror gate, now a port of bias_bank, for the Q path's IF amplifier. In the iq bench both cores then sit at the same VGB, VQB and tail voltage within 7 uV (1.808, 2.667 and 0.836 V at typical). The restructure renames the replica's node in the single-path benches (xbias.xcb.ecr) and leaves its devices as they were.
- **The I/Q benches need a 5 ps step limit.** With a 10 ps limit the iq bench stopped within 1 ns of its start with "timestep too small", naming the bank's clamp replica XQCR, the input buffer or a clock pair depending on the settings (reltol=1e-4, no start pull and a 7 ps limit all stopped as well, scratch copies of the typical deck). The same deck stopped at 2.6 ns with neither LO nor start pull, because the divider leaves its balanced state on numerical noise alone and self-oscillates at about 18 GHz. A 1 ps run to 3 ns showed every latch output swinging 0.26 V by then. The run goes through at 5 ps, as the divider benches do, so the divider's own edges and its 55 ps self-oscillation period set the step. The replica that ngspice names moved by under 1.6 mV at its emitter in that run, so it is where Newton failed, not what moved.
- **The iq bench printed no power.** Its power line read the supply voltage from the operating point's plot after the transient had replaced it, and ngspice refused the line, which voided every figure of the run. It now reads the transient's own supply vector.
- **I/Q phase error of 2.9 degrees in a mismatch sample.** The first three of the ten image-rejection samples read 31.2, 34.8 and 40.5 dB, the first with a gain ratio of 0.196 dB and a phase error of +2.89 degrees (iq bench at typical, mismatch seed 1, commit f7c517c). A 40 ns copy of that sample saved the divider's nodes: the Q LO lagged the I LO by 93.17 degrees at the quads and the slave's output the master's by 92.90 degrees, while the clock at the latches' clock pairs had a duty cycle of 51.44% and at the buffer's collectors 52.55%, against 50.03% at the LO pins. A duty error d gives 180 d degrees between the latches, 2.6 degrees here. At the operating point the buffer's outputs sat 74 mV apart, about 9.6 mV referred to its input, and that offset moves the crossings of the input sine. The buffer pair now has four units a side, which halves its offset for the same current. The ten samples of the new draw then read 37.7 to 59.9 dB, with phase errors of at most 1.02 degrees and gain ratios of at most 0.17 dB (`signoff sim signoff/mixer.toml iq` at commit 83c0450, on KLU, which gives the same figures where its operating point converges). Without mismatch the divider bench with the new buffer gives the LO at the quads from 0.353 V (fast, -4 dBm) to 0.429 V (slow, 3.6 V, -16 dBm), divides at every point, and draws 7.29 to 7.79 mA, and the wake-up deck gives 1.269, 1.407 and 1.060 V at typical, slow and fast (`signoff sim signoff/mixer.toml divider` and `divider_wake` at commit e014d0f).
- **KLU's operating point failed at slow.** On the iq deck KLU took 25 s of CPU against 43 s for Sparse over the same 2,020 time points (typical, 10 ns, scratch copies), but in the first run on KLU the slow corner stopped at its operating point: gmin stepping, source stepping and the transient operating point all failed, naming the clamp replica (`signoff sim signoff/mixer.toml iq` at commit 83c0450). The deck is back on Sparse, as the single-path decks that start with the enables on. With 1 pS from every node to ground the operating point converged at every corner and on every mismatch sample, and the divider deck now runs on KLU. The iq deck went back to Sparse after its operating point failed on 5 runs of a CI run (see "Sine LO and the cost of the I/Q rows").
- **150 ns of carrier.** The first iq runs took 250 ns, 50,020 time points at the 5 ps limit. From the same waveforms, the gains and the Q phase over the IF period from 100 ns read within 0.0003 dB and 0.0003 degrees of those from 200 ns (typical, -10 dBm LO, and typical at 3.6 V with -4 dBm LO and -10 dBm RF), so the bench now runs 150 ns and reads its figures from 100 ns.

- **The I/Q wake-up stopped at SHORT's release.** `make iq-wake` at commit 83c0450 stopped at 1.38545 us at all three corners with "timestep too small" on one of the divider's latch HBTs (the slave's XQSTN at typical, the master's XQMHN at slow and fast), after 277,786 time points and 106 minutes of analysis at typical. That instant is the sequencer's release of SHORT, the same at every corner because the clock sets it, and the divider had run through bias_en, load_en and the SHORT window before it. The single-path mixer bench passes the same edge on a 10 ps limit with the limiter. The cause is open, so doc/iq_wake.md holds no figure, and the wake-up of the I/Q top stands in signoff/pending.
- **Cost of the I/Q rows in CI.** The CI run of commit e014d0f spent 139.6 CPU-minutes on the sixteen iq runs (7.2 to 12.2 minutes each, 30,020 time points at the 5 ps limit), 26.5 on the three divider wake-up runs and about 41 minutes of wall time on the five divider runs, whose decks print ngspice's accounting for their last analysis alone. The whole run took 68 minutes on 8 cores beside the niced `make iq-wake` runs (README, CPU time).

## Sequencer

- **vlnggen named its output after a .v file** and wrote a hidden library for .sv sources. The Makefile runs the same Verilator steps itself and names build/wake_seq_cosim.so.
- **Verilator does not create a missing parent folder**, so a clean build failed. The Makefile makes build/cosim first.
- **A one-flop synchroniser passed the first bench**, because 75 ns still holds with one flop. The bench now also checks that bias_en rises on exactly the second clock edge after PD falls.
- **A clock-gate latch cleared directly by PD** was mapped by Yosys to a latch whose enable mixed CLK and PD, which could pass a short clock pulse when PD fell with CLK high. The gate is now the standard latch on the low clock phase, and PD resets the registers directly.
- **Icarus 13 returns 1 from $isunknown on known scalars**, which gave false unknown reports. The bench tests the reduction XOR of the outputs against 1'bx instead. The reset test calls $isunknown on each output on its own.
- **The platform lists the kit's clock-gate cell as don't-use**, so synthesis never infers sg13g2_lgcp_1. The gate is its own module (rtl/clock_gate.sv, the latch and AND for simulation), and the flow reads flow/clock_gate_map.v in its place, which instantiates the cell.
- **The platform's power grid did not fit a 53 um core** (PDN-0185 on the TopMetal2 straps). The die is 130 um square with a 95 um core, about 11% filled by the 48 cells (925 um2). The flow run takes about a minute on two cores.
- **OpenSTA's power report ignored case analysis.** With PD held high by case analysis alone, report_power still gave PD its default input activity and passed the clock through the closed gate to every register, 35 uW against 0.77 uW at the fast Liberty. flow/power_down.tcl gives PD and the gate's output no activity as well.
- **The fast Liberty is characterised at -40 C**, where the whole block leaks 23 nW. The 125 C figure comes from the pdcur bench, which simulates the routed cells from the kit's transistor netlists (flow/wake_seq_routed.spice).
- **The routed cells put the power-down current over 2 uA.** pdcur at fast gave 0.19 uA before the cells were added and 2.70 uA after, 2.52 uA of it from DVDD (`signoff sim`, pdcur, fast, 23 Dec 2026). A scratch deck of the cells alone (ff, 125 C, 1.32 V) gave 1.61 uA with CLK stopped and 2.51 uA with it running. The clock-gate cell held its enable low, but its own latch and clock inverter still switched at 40 MHz. PD now also holds the gate's clock input high (CLK OR PD), so nothing inside the cell moves in power-down. The latch then keeps whatever it held when PD rose, and the gated clock stays still at that level while PD resets the registers. When PD falls the gated clock can only fall first, so the first rising edge still comes a whole clock phase after the release. With this change pdcur at fast gives 1.69 uA, 1.50 uA of it from DVDD, and the flow's Liberty figure falls from 0.58 to 0.03 uA (`signoff sim`, pdcur and flow, 23 Dec 2026). The rest is leakage, mostly in the 11 flip-flops.
- **The bench around the model took 80 s** in its first form (Icarus, scratch parameter file with typical-like values). The model takes its 1 ps step whether or not RF is applied, about 4 s of CPU for each simulated microsecond, so RF at zero saves nothing. The bench now runs RF only through the first wake-up, waits for the power-down outputs only once, and lets each PD glitch fall inside the restart of the glitch before it. It now simulates about 10.6 us, and `make logic` took 39 s with the committed typical parameter file, the reset test running beside it.
- **Removing the clock gate passed the bench around the model.** In a scratch copy with the clock gate's output tied to CLK the bench gave failures = 0 (committed typical parameter file), because PD resets every register directly and the gate only keeps the clock out of the registers in power-down. The sequencer bench around the RTL holds the gate by counting gated clock edges while PD is high.

## Noise estimate

- **A DC level on the LO pins never reaches the quad bases**, because the limiter is AC coupled at both ends. The noise bench steers the quad for its gain estimate with a bench current between the quad bases, which is zero in the noise run.
- **The estimate left out the RF stage.** At the switching point the gm pair, bleed and base-resistor noise reach the IF only as common mode, so the first estimate (9.6 dB at typical) held the quad, loads, limiter and IF amplifier alone. With the quad steered the IF noise at 20 MHz is 97.5 nV/rtHz against 39.8 nV/rtHz, but a 20 MHz run overstates the 2 kohm base resistors, which the source shunts only at the carrier. The bench now takes each RF-stage device's noise at the collectors at 2.40 GHz with the quad steered, refers it to the source EMF through the same path, and adds its noise factor to the quad part. The RF stage alone gives 2.38 nV/rtHz at the source (gm pair and degeneration 1.96, bleed 1.19, clamps and keep-alive sinks 0.57, base resistors 0.25), and the estimate rises to 11.2 dB (noise bench, typical). The fully-on PMOS input switch of the IF amplifier gives 1.6 nV/rtHz at the IF against 4.5 nV/rtHz for one 500 ohm rppd unit of Rin, the ratio that 60 ohm and 500 ohm of thermal noise should give, so neither the switch nor the rppd noise is suspect in that run.
- **The quasi-static gain read 7 dB low** when the whole RF path was evaluated at 20 MHz, because the 2 pF coupling capacitor and the 2 kohm bias resistors form a high-pass at the RF input. The bench multiplies the base-to-IF gain at 20 MHz by the pin-to-base gain at 2.4 GHz.
- **The device list did not survive extraction.** Magic renumbers the core's resistors and MOS devices, so the deck could not name the RF-stage devices once the core was drawn. The bench now takes the whole noise at the collectors at 2.40 GHz, with the quad steered, as the RF stage's. On the schematic at typical this reads 2.57 nV/rtHz at the source against 2.34 nV/rtHz from the named devices, so the estimate is about 0.2 dB high. With the extracted core it gives 11.36, 11.21 and 11.79 dB at typical, slow and fast (noise bench, `signoff sim` at commit 3bfee97).
