Design review
=============

The plan was reviewed twice before and during the first circuit. The first round of three
independent passes found R1 to R14. A second reading of the plan found S1 to S5. Each row
gives the failing case, its severity, what the design does about it and the run that covers
it. "Open" means the covering run exists and still fails, and the row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Power-down at fast, 3.6 V, 125 C: the quad-emitter nodes float up on bleed leakage
       to about 3.5 V of VCE on the gm pair.
     - blocker
     - Every core node is driven in power-down. PMOS pull-ups take both quad-emitter
       nodes, the tail node, VQB and VGB to VCC with the collectors, so every core HBT
       sits with all three terminals near VCC, as the limiter's do. The plan's pull-downs
       to VSS were replaced, because they left the quad bases lagging the collectors at
       wake-up (see R2).
     - headroom bench, power-down part, at 3.6 V at every corner
   * - R2
     - Wake-up and power-down entry at 3.6 V with one enable edge: the bleed leads the tail
       and the header closes before VQB is up, about 2 V of quad VCE.
     - blocker
     - Staged enables, and no load header. bias_en starts the strings, limiter and IF
       amplifier and 0.1 mA keep-alive sinks on the quad-emitter nodes and the tail;
       load_en starts the tail and the bleed, whose reference is a tail replica. Strong
       pull-ups on the bleed gates and the cascode gate stop the bleed first on
       power-down. Input switches at the IF amplifier's virtual ground break the DC path
       that the header broke in the plan.
     - headroom bench, with PD raised again mid-wake
   * - R3
     - RF at -14 to -10 dBm at fast, 3.6 V: signal current beyond the 0.7 mA quad current
       lifts the quad-emitter node to 1.6 to 2.2 V of gm pair VCE.
     - major
     - Cascoded bleed, and a replica-biased PMOS clamp on each quad-emitter node. See S1.
     - headroom bench at -10 dBm
   * - R4
     - The LO swing adds to the gm pair VCE at 3.6 V.
     - major
     - VQB and VGB hang from the supply side (now the header node), so the HBTs keep their
       VCE at every supply and the hv tail absorbs the rest. LO amplitude at the quad bases
       held at 0.3 to 0.45 V peak.
     - headroom bench; the mixer bench prints lo_amplitude_v
   * - R5
     - 0.12 to 0.19 mA a side through Rin and Rf was left out of the load-drop budget.
     - minor
     - Counted in the budget; VOCM at VCC - 1.4 V.
     - mixer bench operating-point printout
   * - R6
     - A model built from the pair gm and OTA gain alone sits 1.7 to 2.5 dB from the
       transistors at fast.
     - major
     - The model takes the transconductor's gm, the quad's switching efficiency, the
       collector load and the loaded OTA gain and bandwidth from block runs at each corner.
       Its gain is within 0.05 dB of the model bench's own transistor run.
     - model bench, row model_agreement
   * - R7
     - Two tones above -25 dBm each clip the quad before the pair, which a pair-only model
       misses.
     - major
     - The model limits its signal current softly, with a limit current fitted at each
       corner to the model bench's own transistor run at -10 dBm, because the transistors'
       bleed cascode gives up current and the quad carries more than its standing current.
       IIP3 is quoted at -30 dBm a tone, where the limit adds no IM3 (design notes,
       linearity of the RF path).
     - model bench, rows iip3 and model_agreement_strong; make sweeps
   * - R8
     - Supply tone, worst of 20 samples: partial common-mode tracking across mismatched
       Rin and Rf gives 0.8 to 1.0 mV.
     - major
     - VOCM decoupled to VCC with 2.4 pF; CMFB loop gain 6 or more at 20 MHz; Rin, Rf and
       RL built from four series units.
     - supply bench, 20 samples; loop bench prints t_cm_20mhz
   * - R9
     - Power-down with the clock running: about 10 uA of flip-flop clocking from DVDD.
     - major
     - The sequencer gates its clock while PD is high, and PD also holds the gate cell's
       own clock input, which drew 0.9 uA at 125 C with the clock running. The pdcur bench
       carries the routed sequencer as the kit's standard-cell transistor netlists on DVDD
       (1.69 uA in all at fast, 1.50 uA of it from DVDD), and the flow bench reports the
       power at the fast Liberty.
     - make check (no gated edge in power-down); pdcur bench, row pd_current; flow bench
   * - R10
     - CI time: every supply sample running the full wake-up with the carrier.
     - major
     - Only the mixer bench runs the carrier through wake-up; the supply and headroom
       benches start it at READY. CPU times are tabled in the README.
     - README CPU table; CI wall time
   * - R11
     - Power-down operating point at -40 C with floating nodes and a level shifter that
       settles mid-rail.
     - minor
     - Every node driven in power-down; bridges map an unknown value to low; each
       whole-circuit deck checks that the enables sit at a rail at its first time point
       and writes no figure otherwise.
     - mixer, pdcur, supply and headroom benches at slow
   * - R12
     - An hv NMOS CMFB input pair has no headroom for VOCM at slow.
     - minor
     - PMOS input pair in its own well.
     - loop bench at slow
   * - R13
     - The supply bench did not say whether the LO runs.
     - minor
     - The LO runs at -10 dBm from READY on.
     - supply bench
   * - R14
     - Gain budget used 13.8 mS and 2.5 dB of switching loss.
     - minor
     - Budget corrected to about 17 dB typical.
     - mixer bench, cg_db at every corner
   * - S1
     - At -10 dBm one side of the pair falls to 0.23 mA while its bleed gives 1.3 mA; a
       fixed-gate PMOS cascode keeps conducting and the pair reaches about 1.6 V.
     - major
     - A PMOS clamp from each quad-emitter node to VSS, its n-well on VCC, 40 times a
       replica in bias_bank whose gate sits a VBE and a VSG below a reference 0.26 V above
       VQB at typical. The reference falls with the pair's base current, so the clamp
       tracks the pair over temperature and HBT corner and stays off through the LO swing.
     - headroom bench at -10 dBm; rows vce_pair_strong_rf and vce_max_slow_hot
   * - S2
     - With the header open after bias_en, the quad must carry 0.7 mA a side through its
       bases, VQB collapses, and closing the header later gives 1.7 V of quad VCE.
     - major
     - The header is gone, the collectors stay at the load's top, and the quad carries
       its keep-alive current from bias_en, so nothing waits on the quad bases. The tail
       and bleed start at load_en.
     - headroom bench, wake-up part; row vce_quad_wake
   * - S3
     - The wake-up rows compared the 2 us value with one taken at most 0.5 us later, which
       hides a slow settling.
     - major
     - The mixer bench takes the gain and common mode at 2.2, 2.45 and 2.7 us and
       extrapolates the settled value from the three (Aitken's method), refusing a
       response that does not converge. A 1 us time constant is caught by the test of
       that measurement.
     - mixer bench; tests/test_ifmeasure.py
   * - S4
     - Supplies rising with PD low leave the sequencer in a random state.
     - major
     - PD must be high until VCC, DVDD and CLK are valid (port table), and every
       whole-circuit bench starts with PD high.
     - every whole-circuit bench
   * - S5
     - The power-down row left out the DVDD current.
     - major
     - The pdcur figure is the sum of the VCC and DVDD currents that the deck sees. The
       routed sequencer's leakage and clock-pin switching come with the flow.
     - pdcur bench; flow (pending)

Review of the first whole circuit
---------------------------------

The first whole circuit, with every transistor row met on its schematic at the three
corners, was reviewed from its netlists, benches and waveforms and from runs on a copy of
it. It found V1 to V7. Each case below was run again on this design, and the run that
covers it is named beside the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The noise-figure estimate held only the quad at its switching point, where the gm
       pair and bleed noise cancel as common mode, and so left out the noise that current
       injection adds (9.6 dB at typical).
     - major
     - The RF stage's noise is taken at 2.40 GHz with the quad steered, referred to the
       source EMF with the source shunting the base resistors, and added as a noise factor
       to the switching-point part. The deck states the method and prints both parts
       (nf_quad_db, nf_rf_db) beside the total, still labelled an estimate.
     - noise bench; stretch row nf_dsb
   * - V2
     - Two tones at 2.400 and 2.405 GHz, -30 dBm each: IIP3 about -4.6 dBm on the
       transistors against the plan's +3 dBm, which a model fed by a DC sweep of the pair
       would print.
     - major
     - A two-tone bench with static enables runs at every corner under a project row at
       the specification's -8 dBm. Part of the -4.6 dBm was the measurement: the LO period
       put the IF tones 12 kHz off their bins, and the wanted tones leaked into the IM3
       bins. With an exact period the landed circuit gives -2.98 dBm at typical. Scratch
       runs with current senses show that the quad-emitter node sets most of the IM3 and
       the pair alone gives +5.7 dBm, so the model takes its gm from the
       current into the quad emitters and its third-order term from the collectors' IM3
       referred back through the quad, which holds the quad's own distortion (design
       notes, linearity of the RF path).
     - twotone bench, row iip3_transistors
   * - V3
     - The quad-emitter clamps cost 0.64 dB of gain and 1.0 dB of IIP3 at typical.
     - major
     - The clamps' n-wells, and the replica's, moved to VCC, which takes the well and
       gate-body capacitance off the node (129 fF to 71 fF for one clamp, scratch .ac).
       The drawn core puts the cascodes and clamps beside the quad, which took the wiring
       on each quad-emitter node from 71 fF to 45 fF. The clamps stay at 160u, because at
       120u the pair came within 13 mV of 1.5 V at -10 dBm with the extracted core and
       mismatch spreads that by 12 mV sigma. Gain and IIP3 before and after are in the
       design notes.
     - twotone, gain and headroom benches; rows vce_pair_strong_rf and
       vce_pair_strong_rf_mismatch
   * - V4
     - While SHORT is high the IF outputs keep about a quarter of the signal, because the
       switch across the outputs fights the loop's low output impedance.
     - major
     - A PMOS switch across the summing nodes closes with the output switch, now a 60u
       NMOS, so the amplifier has no differential input or feedback to fight with. The loop
       bench gives both loops with SHORT asserted as well as released.
     - mixer bench, row if_short; loop bench, rows loop_diff_short and pm_cmfb_short
   * - V5
     - benches/ifmeasure.py printed its error and exited 0 on a missing or garbled
       waveform, so a failed post step was not a failed run.
     - minor
     - Every failure exits non-zero, and the tests run the script itself on a missing
       waveform, a garbled one, a garbled window time and no arguments.
     - tests/test_ifmeasure.py (make check)
   * - V6
     - The mixer bench takes half an hour at each corner, so it set the CI time and made a
       slow main job, and extraction adds nodes to every whole-circuit bench.
     - major
     - benches/gain.sp runs the conversion gain with static enables and 250 ns of carrier.
       It is the main job (make gain) and the bench of the core's own configuration. The
       CPU table in the README gives each bench's time after extraction.
     - README CPU table; CI wall time
   * - V7
     - Slow process, 125 C and 3.0 V, outside the locked corners: the tail leaves
       saturation (0.31 V, 3.63 mA against 3.90 mA).
     - minor
     - The shortest bench of every block runs at eight crossed corners outside CI, and the
       record is doc/crossings.md. Every figure there meets its row. The gain falls to
       about 15.8 dB at that crossing, which still meets 12 dB, so the tail was left as it
       is and the case is kept as a row.
     - make crossings; row conv_gain_slow_hot

Review of the built specification
---------------------------------

The circuit with every part of the specification built was reviewed from its netlists,
layout, model, benches and waveforms, from a clean-clone CI run, and from scratch runs on
copies of it. It found W1 to W8, which were mostly about the cost of sign-off and the
records around it. The runs named below are described in the README and the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - CI took 79 to 87 minutes on 8 cores and about 590 CPU-minutes of simulation, which
       a 2-core machine could not finish inside CI's 120 minutes. The supply row ran 20
       whole wake-ups, the extracted core carried every MOS finger as a device, and the
       supply and headroom decks held a 20 ps step through a wake-up with no carrier.
     - major
     - The supply row runs from the operating point with static enables and the LO
       running. The headroom deck has no step limit below the LO's own breakpoints. The
       drawn core has fewer, wider fingers, each sized against its replica. The mixer,
       headroom and pdcur decks, which start in power-down, use KLU; the gain, two-tone
       and supply decks stay on Sparse, where KLU failed to converge in some runs. The
       mixer bench wakes at 50 ns, settles over 0.15 us
       windows and keeps trtol at 7 beside the sequencer. The model bench's -30 dBm gain
       run is 100 ns long. The two configurations run side by side. Each change has its
       convergence check in the design notes, and no row, corner, sample or fault was
       removed. The CI run of d100f50 took 27.9 minutes and 214 CPU-minutes of
       simulation, against the 25 minutes and 200 CPU-minutes aimed for, so both targets
       stay missed after the three CI runs that the README tables.
     - README CPU tables (the CI run before and after); design notes, cost of sign-off
   * - W2
     - The headroom bench runs the wake-up with the LO stopped, and no run gave the quad
       and gm pair VCE through a wake-up with the LO running at slow and 3.6 V.
     - minor
     - The mixer bench prints the largest quad and gm pair VCE through its wake-up, with
       LO and RF running from the start (wake_vce_quad_v, wake_vce_pair_v). Its run at
       slow and 3.6 V is recorded in the design notes.
     - mixer bench, every corner; the recorded run at slow and 3.6 V
   * - W3
     - The LO drive was characterised at -10 dBm alone.
     - minor
     - make lo-range runs the gain bench from -16 to -4 dBm at the three corners, for the
       gain at each corner's supply and the largest VCE of every HBT at 3.6 V with RF at
       -10 dBm. doc/lo_range.md records the run with its plot, and the datasheet states the
       LO range.
     - make lo-range; doc/lo_range.md
   * - W4
     - The model's generator sat among the bench decks, the loop bench repeated its
       injection block for SHORT asserted, and headroom_short.sp repeated headroom.sp.
     - minor
     - The generator, its fits and its tone testbench live in model/ beside the model's
       parameter files. The loop bench breaks both loops in one block run for each SHORT
       state. headroom_short.sp is gone, and the crossings run the headroom bench, which
       now costs less than the short copy did.
     - make check; loop bench; make crossings
   * - W5
     - The model clipped the signal current hard, so it compressed 5.2 dB at -10 dBm where
       the transistors compress about 2.5 dB.
     - major
     - The model bench takes its own transistor gain at -10 dBm and fits a soft limit to
       it. The model's IIP3 at -30 dBm a tone moved by at most 0.003 dB.
     - model bench, project row model_agreement_strong
   * - W6
     - make crossings stopped at its record step, because the pdcur runs simulate the
       routed sequencer's cells and the other benches do not.
     - minor
     - The record states each bench's simulated views instead of refusing them.
       doc/crossings.md is the record of the circuit in the README.
     - make crossings; tests/test_crossings.py
   * - W7
     - The compression plot had no axes or text, and the wake-up plot needed matplotlib,
       which no setup step installed.
     - minor
     - make setup installs matplotlib and KLayout's module from requirements.txt, and CI
       calls it. Every plot is drawn by doc/plots.py from a small table under doc/data with
       its run, and make plots redraws them all without simulating.
     - make plots; make check draws every plot from its table
   * - W8
     - make gain ran the gain bench twelve times for every row that reads it and never
       printed the typical gain.
     - minor
     - make gain runs the gain bench through the core's configuration, whose one row
       reads it, so it is one run at typical, 27 C and -30 dBm that prints the gain and
       the operating point.
     - make gain on a fresh clone

Review of the I/Q plan
----------------------

The plan of the I/Q version was reviewed before its design by one independent pass that
had the specification, both plans and the built circuit's netlists, and worked by hand
calculation. It found Q1 to Q5, and the plan was changed as each fix says.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - Slow corner, 3.6 V, RF at -10 dBm: one VGB and VQB string loaded by both cores'
       base current drops VGB by about 85 mV and VQB by about 42 mV, which lifts the gm
       pair's peak VCE toward 1.52 V.
     - blocker
     - Each core has its own base string and clamp gate. bias_bank places the sub-block
       bias_core_bias once as before, and bias_bank_iq a second time for the Q core. The
       single-path top keeps its one string.
     - iq bench printout of each core's VGB, VQB and tail voltage; row iq_vce_max at
       3.6 V at every corner
   * - Q2
     - A power-down and wake-up row of the whole I/Q top in CI would be a carrier run of
       the whole circuit through the wake-up at every corner, because the divider switches
       the quads from bias_en whether or not the LO runs.
     - major
     - CI holds iq_vce_max with static enables, LO at -4 dBm and RF at -10 dBm, and runs
       the divider alone into one quad load through power-down, wake-up and PD raised
       mid-wake. The whole I/Q wake-up is the make target iq-wake, recorded.
     - rows iq_vce_max and divider_wake_vce; make iq-wake and doc/iq_wake.md
   * - Q3
     - The plan had Q lagging I for RF above the LO. With the slave latch a quarter LO
       period behind the master, the Q IF leads, so a row of phase less 90 degrees would
       read 180 degrees on a correct circuit, and a row of magnitude alone passes a
       swapped Q pair.
     - major
     - The master's true output drives QIP and the slave's QQP, and the row holds the
       signed deviation from Q leading by 90 degrees. The measurement's tests include a
       swapped Q pair and the image sideband, which read 180 degrees off.
     - row iq_phase_error; tests/test_iqmeasure.py
   * - Q4
     - A worst-of-ten gain imbalance row near 0.2 dB would pass or fail by the seed,
       because the ratio of the two paths' gains has about 1.2% sigma.
     - minor
     - The rows without mismatch hold 0.1 dB and 1 degree at every corner, and mismatch
       is judged through image rejection alone, worst of ten samples at typical.
     - rows iq_gain_imbalance, iq_phase_error and iq_image_rejection
   * - Q5
     - A 1.5 mA latch with 300 ohm loads gives about 0.47 V at the quad bases at typical
       and 0.53 V at slow, which lifts the quad-emitter node toward the clamps.
     - minor
     - The latch loads are 225 ohm at 1.6 mA, for the limiter's 0.38 V at typical, and
       rows hold the LO amplitude at both quads between 0.30 and 0.45 V.
     - rows iq_lo_amplitude_low and iq_lo_amplitude_high on the I/Q top, and
       divider_lo_amplitude_low and divider_lo_amplitude_high over -16 to -4 dBm at 3.6 V

Review of the divider's first cut and of the sign-off cost
------------------------------------------------------------

The landed circuit after the cost step, with the divider's first cut and the I/Q
measurement, was reviewed from its files and from runs on copies of it, among them a
clean-clone CI run, a CPU profile of the gain bench and sine-LO runs at several step
limits. It found D1 to D4 and C1 to C6. The C rows are the levers for the cost of sign-off
with the I/Q rows. The design notes give what each lever saved and moved, under "Sine LO
and the cost of the I/Q rows" and "Convergence of the step limits".

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The plan asked for a divider that self-oscillates near 2.38 GHz. The first cut
       self-oscillates at 16 to 20 GHz and divides over the whole input range, because
       its buffer limits the clock.
     - major
     - The divider is a static divider behind a limiting buffer, judged by division at
       4.28 and 5.24 GHz at -10 dBm and at 4.76 GHz from -16 to -4 dBm. The
       self-oscillation frequency is printed with no target.
     - row divider_range at every corner; divider bench printout self_osc_ghz
   * - D2
     - The divider bench took a 0.2 V sine EMF as -10 dBm, which is -13 dBm, so its
       -16, -10 and -4 dBm were 3 dB low.
     - major
     - Every bench drives a sine at EMF = sqrt(8 x 100 ohm x P): 0.142, 0.283 and
       0.564 V. make lo-range takes the EMF from the power the same way, and the LO-range
       record and the datasheet quote true powers.
     - every deck under benches/; make lo-range
   * - D3
     - The divider's VCE and LO amplitude were quoted at 3.0 V, but both are largest at
       3.6 V (1.446 V and 0.429 V at slow).
     - minor
     - divider_wake_vce, iq_vce_max and the high LO-amplitude rows run at 3.6 V at every
       corner, and divider_wake_vce has a figure at fast on a 5 ps step limit.
     - rows divider_wake_vce, iq_vce_max, divider_lo_amplitude_high, iq_lo_amplitude_high
   * - D4
     - doc/wakeup.png and its table named the machine folder of the run that made them.
     - minor
     - The table and the plot name the bench, corner, commit and date, and make wakeup
       writes them so when it reads a finished run.
     - doc/data/wakeup.csv; make plots
   * - C1
     - The I/Q rows as planned add about 100 CPU-minutes to the 241 of the single mixer's
       rows, past 200 CPU-minutes and past 30 minutes on 8 cores.
     - major
     - Open. The levers C2 to C5 are taken. KLU, on the divider deck and the decks that
       start in power-down, was withdrawn once their operating points failed for small
       moves of temperature (design notes, "Operating points that rest on rounding").
       The CI run of 8c294bc took 36.8 minutes and 268 CPU-minutes, against 67.9 and
       about 500 for e014d0f, and that of 25da812, with every deck on Sparse, 74.6
       minutes and 488.5 CPU-minutes, so both targets are still missed. The README
       tables these runs and the others since.
     - README CPU table from the CI run
   * - C2
     - The trapezoid LO's breakpoints hold the step below its limit; a sine at 20 ps
       halved the gain bench's run and moved its gain by 0.016 dB.
     - major
     - Every LO is a sine. The step limits are the widest that ran at every corner and
       held the figures: 10 ps for the gain, model and supply decks, 5 ps for the model's
       two-tone run and the I/Q decks, 15 ps for the mixer bench, none in the headroom
       deck's wake-up.
     - convergence table in the design notes
   * - C3
     - The mixer bench on a 20 ps step stopped at fast with "timestep too small" at an
       ordinary LO zero crossing, naming the clamp replica or the limiter's input HBT.
     - major
     - The stop is a Newton failure on a step across a limiter edge, from which no
       shorter retry converges. The named replica moved by under 1 mV, and self-heating,
       the model's options and the solver made no difference. The mixer bench holds a 15 ps
       limit and ran at every corner. The headroom deck gained a breakpoint where its
       sine starts.
     - mixer bench at three corners; headroom deck at fast and slow
   * - C4
     - The extracted core carries each finger group as its own device, 60 MOS where the
       schematic has 13, and half of every run is the PSP model.
     - minor
     - make layout writes a project extraction with each finger group as one device
       (layout/merge_fingers.py), which signoff simulates through ``extracted``. On the
       same LO it reads the finger-by-finger gain, 17.7344 dB, with VCE equal to 1e-9 V.
       The review's 17.756 dB is the trapezoid LO's CI figure, so its 0.02 dB most likely
       compared two LO waveforms. A merge that writes ng in place of m reads 0.003 dB
       lower, because PSP gives a multi-finger device more gate resistance.
     - gain bench CPU before and after; core lvs and pex
   * - C5
     - The twotone bench repeats the model bench's own two-tone core run.
     - minor
     - iip3_transistors reads the model bench's transistor IIP3, and make twotone runs
       the deck alone.
     - CI CPU table
   * - C6
     - reltol=1e-4 moved the transistor IIP3 by 0.27 dB and the fast mixer gain by 0.14 dB,
       more than any step did, and no convergence check had tightened the tolerance.
     - minor
     - Each step limit was checked at half the step and at reltol=1e-4. At a step that
       binds unevenly, 1e-4 moved figures away from the half-step run, so the half step
       is the reference. The gain carries 0.03 dB of spread from the step and tolerance.
     - convergence table in the design notes

Review of the slow corner hot
-----------------------------

Readings of the VCE rows against the specification's whole temperature range found two
cases, each shown by a run of its bench.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Slow, 3.6 V, 125 C, RF -10 dBm: base current drops VGB below the clamp tap, pair
       VCE 1.60 V.
     - major
     - Clamp reference follows 1/beta through 1.0 Mohm.
     - rows vce_max_slow_hot, iq_vce_max_slow_hot
   * - H2
     - Slow, 3.6 V, 125 C, RF -10 dBm through the wake-up: clamp gate arrives 0.7 us after
       PD falls, pair VCE 1.52 V.
     - minor
     - Clamp gate replica of three units slews three times as fast.
     - row vce_max_wake_rf_slow_hot
