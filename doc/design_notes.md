# Design notes

Each entry is a failure met while bringing up the first whole circuit, with its cause and the fix that was made. Figures name the run that gave them.

## Mixer core and bias bank

- **Bleed current 20% low.** A first core run with a guessed cascode gate voltage gave 1.04 mA a side instead of 1.3 mA and a load drop of 0.73 V (scratch core run with ideal biases, typical). The cascode gate sat so low that the bleed source had 0.15 V across it and ran in triode. We now bias it as a wide-swing cascode mirror: the replica's PMOS diode takes its gate from the drain of a replica cascode, and the cascode gate comes from a 2u diode run at about 2.2 overdrives, so the bleed source keeps 1.2 overdrives of drain voltage and matches its replica.
- **Base bias strings pulled low by base currents.** With 100 uA in the string, VQB sat 0.11 V below its 0.63 V target drop (scratch core and bias run, typical). About 7.5 uA of base current leaves the string, and the string sink runs 8% above 100 uA from its drain voltage. The string resistors were retrimmed to give the targets under that load, and later to a 0.62 V drop for VQB (see the supply tone below).
- **Wake-up stopped with "timestep too small" in the quad.** The first whole-circuit mixer run failed 60 ns after PD fell (signoff sim, mixer bench, typical). VQB was hung from VCC and rose within 15 ns, while the collectors sat at VSS behind the open load header. The quad saturated, its base-collector junctions charged the collectors and the IF amplifier, and VQB took over 100 ns to rise. Loosening reltol only moved the failure to the limiter, and turning off self-heating did not remove it.
- **Quad VCE of 2.1 to 2.5 V during wake-up with the strings hung from the header.** As a second attempt the base bias strings hung from the header node and were decoupled to it, the header closed at bias_en through a slew-limited gate, and the tail and bleed started at load_en. The quad no longer saturated, but once the header conducted, the header node rose from 0.3 V to 2.7 V in about 40 ns because it carried little load current. VQB lagged it by up to 0.9 V and the quad bases lagged VQB through the limiter's 10 kohm and 1 pF, so the quad saw 2.28 V at typical and 2.50 V at slow (whole signoff run, headroom bench, 3.6 V).
- **Power-down state moved to VCC.** The third attempt removes the load header. In power-down, PMOS pull-ups take both quad-emitter nodes, the tail node, VQB and VGB to VCC with the collectors, as the limiter already did, so no core HBT sees a voltage and waking up only lowers each node by its own bias. PMOS switches in series with Rin at the IF amplifier's virtual ground break the path from the collectors through Rf to the output loads instead of the header. From bias_en, 0.1 mA keep-alive sinks on the quad-emitter nodes and the tail give every emitter its bias before load_en starts the tail and bleed. The largest VCE through power-down, wake-up and PD raised again mid-wake is now 1.10 V at slow, 1.00 V at typical and 0.87 V at fast (scratch headroom deck cut to 1.3 us, 3.6 V). At the virtual ground the input switches cost about 10 degrees of differential phase margin (64.9 degrees at typical, loop bench).
- **gm pair VCE of 1.5 to 2.0 V on entry to power-down.** In the first version of that scheme, a 16u pull-up on the tail node, enabled by EN, pushed 6 mA into it while the tail still drew 4 mA, so the pair starved, and the 1.3 mA of bleed lifted the quad-emitter node by 0.8 V in 0.5 ns. The bleed cascode gate and the bleed gates now have 8u and 16u pull-ups on load_en, the tail pull-up is 2u, and the clamp gate holds 1 pF, so the bleed stops first and the clamps stay on through the edge.
- **gm pair VCE of 1.73 V at -10 dBm.** The signal current outruns the 0.7 mA quad current, and a fixed-gate PMOS cascode keeps delivering bleed current as its drain rises, so the quad-emitter node climbs (headroom bench, typical, 3.6 V). Each quad-emitter node now has a PMOS clamp to VSS whose gate comes from a replica in bias_bank: a tap 0.3 V above VQB, less an npn VBE and a PMOS VSG at 5 uA. The clamp stays off through the LO swing and sinks the excess once the pair passes about 1.3 V, which held the pair to 1.37 V at typical and 1.43 V at slow (scratch headroom deck, -10 dBm).
- **Supply tone of 0.8 to 3.1 mV over mismatch** once the header was removed (CI sign-off run of the first commit, supply bench, 20 samples, against 0.9 mV). The clamp gate was decoupled to VSS, so a 20 MHz supply tone moved the clamps' gate-source voltage while the quad-emitter nodes followed VCC, and near the LO peaks the clamps conducted enough for their mismatch to show. With the 0.55 V VQB drop the quad also came within 0.15 V of saturation at the LO peaks. Decoupling the clamp gate to VCC took the worst sample from 1.91 to 0.69 mV, and a 0.62 V VQB drop with it gave 0.67 mV (scratch supply deck, mismatch seed 1). Moving the IF amplifier's input switches from the virtual ground to the collector end changed nothing measurable (1.88 and 1.91 mV) but gave back the 10 degrees of differential phase margin.

## Crossed corners

`make crossings` runs the loop, noise, gain, pdcur and short headroom benches at eight crossings of the specification's ranges, and doc/crossings.md records every figure of the last run.

- **Tail out of saturation at slow process, 125 C and 3.0 V.** The tail node sits at 0.31 V and the conversion gain falls to 15.84 dB, against 17.12 dB at typical (gain bench, slow_hot_low, make crossings of de6781b). It still meets the 12 dB row, so the tail was left as it is.
- **IF short held by slow MOS with fast rppd only.** The weak NMOS output switch (see the IF amplifier notes) showed only where res is bcs and the MOS are ss. Scratch corners of the NMOS-only version gave -22.1 dB with res bcs alone, -26.3 dB with cap bcs or hbt bcs alone, and -27.2 to -31.3 dB for the slow corner at -40, 27 and 125 C and 3.0 or 3.6 V (loop bench, short_gain_db). No `at` condition on the locked corners reaches that case, so it is held by the crossings record rather than by a row.

## Simulation

- **CPU time of the whole circuit.** With reltol=1e-4, the XSPICE sequencer (which forces trtol to 1) and the 2.4 GHz carrier, ngspice took 3 ps steps and 7 minutes of CPU for 600 ns at typical. With reltol=1e-3 (the ngspice default) the median step is 8 ps and the same run takes 4 minutes. Every bench now runs at reltol=1e-3.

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

## Sequencer

- **vlnggen named its output after a .v file** and wrote a hidden library for .sv sources. The Makefile runs the same Verilator steps itself and names build/wake_seq_cosim.so.
- **Verilator does not create a missing parent folder**, so a clean build failed. The Makefile makes build/cosim first.
- **A one-flop synchroniser passed the first bench**, because 75 ns still holds with one flop. The bench now also checks that bias_en rises on exactly the second clock edge after PD falls.
- **A clock-gate latch cleared directly by PD** was mapped by Yosys to a latch whose enable mixed CLK and PD, which could pass a short clock pulse when PD fell with CLK high. The gate is now the standard latch on the low clock phase, and PD resets the registers directly.
- **Icarus 13 returns 1 from $isunknown on known scalars**, which gave false unknown reports. The bench tests the reduction XOR of the outputs against 1'bx instead.

## Noise estimate

- **A DC level on the LO pins never reaches the quad bases**, because the limiter is AC coupled at both ends. The noise bench steers the quad for its gain estimate with a bench current between the quad bases, which is zero in the noise run.
- **The estimate left out the RF stage.** At the switching point the gm pair, bleed and base-resistor noise reach the IF only as common mode, so the first estimate (9.6 dB at typical) held the quad, loads, limiter and IF amplifier alone. With the quad steered the IF noise at 20 MHz is 97.5 nV/rtHz against 39.8 nV/rtHz, but a 20 MHz run overstates the 2 kohm base resistors, which the source shunts only at the carrier. The bench now takes each RF-stage device's noise at the collectors at 2.40 GHz with the quad steered, refers it to the source EMF through the same path, and adds its noise factor to the quad part. The RF stage alone gives 2.38 nV/rtHz at the source (gm pair and degeneration 1.96, bleed 1.19, clamps and keep-alive sinks 0.57, base resistors 0.25), and the estimate rises to 11.2 dB (noise bench, typical). The fully-on PMOS input switch of the IF amplifier gives 1.6 nV/rtHz at the IF against 4.5 nV/rtHz for one 500 ohm rppd unit of Rin, the ratio that 60 ohm and 500 ohm of thermal noise should give, so neither the switch nor the rppd noise is suspect in that run.
- **The quasi-static gain read 7 dB low** when the whole RF path was evaluated at 20 MHz, because the 2 pF coupling capacitor and the 2 kohm bias resistors form a high-pass at the RF input. The bench multiplies the base-to-IF gain at 20 MHz by the pin-to-base gain at 2.4 GHz.
