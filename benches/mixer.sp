mixer: conversion gain, wake-up and active power of the whole circuit
.include ../spice/csmixer.spice

* SOLVER
* Sparse, ngspice's default. With the power-down pull-ups of the clamp reference, this deck's
* operating point failed on KLU for 3 of 120 runs whose temperature moved by up to 0.1 K, and
* on Sparse for none of 110 (design notes, "Operating points that rest on rounding").

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
* PD is high at power-up, as the macro requires, and falls at 50 ns
VPD PDS 0 pwl(0 {dvdd} 50n {dvdd} 51n 0)
RPD PDS PD 50
VCLK CLKS 0 pulse(0 {dvdd} 10n 0.5n 0.5n 12n 25n)
RCLK CLKS CLK 50

* RF AND LO
* -30 dBm available at 2.40 GHz is 28.3 mV peak EMF across 2 x 50 ohm
VRFP RFPS 0 dc 0 sin(0 14.15m 2.4e9)
VRFN RFNS 0 dc 0 sin(0 -14.15m 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
* -10 dBm available sine at 2.38 GHz is 0.283 V peak EMF
VLOP LOPS 0 dc 0 sin(0 0.1415 2.38e9)
VLON LONS 0 dc 0 sin(0 -0.1415 2.38e9)
RLOP LOPS LOP 50
RLON LONS LON 50

* IF LOADS
CIFP IFP 0 2p
CIFN IFN 0 2p
RIFP IFP 0 10k
RIFN IFN 0 10k

XDUT VCC 0 DVDD RFP RFN LOP LON IFP IFN IREF PD CLK READY csmixer

.control
set num_threads=1
* The sequencer's XSPICE devices would cut trtol from 7 to 1 for the whole run. At 7 the
* carrier takes the gain bench's step (7.8 ps on average) and the run 20% less CPU, with the
* gain 0.04 dB higher and the wake-up errors unchanged.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ready) v(ifp) v(ifn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd) v(xdut.en) v(xdut.enb) v(xdut.xbias.ldenb) v(xdut.short)
+ v(xdut.ifcp) v(xdut.ifcn) v(xdut.qbp) v(xdut.qbn) v(xdut.xcore.emp) v(xdut.xcore.emn)
+ v(xdut.xcore.egp1) v(xdut.xcore.egp2) v(xdut.xcore.egp3) v(xdut.xcore.egp4)
+ v(xdut.xcore.egn1) v(xdut.xcore.egn2) v(xdut.xcore.egn3) v(xdut.xcore.egn4)
+ v(xdut.xcore.tail) v(xdut.vqb) v(xdut.vgb) v(xdut.xif.sump)
* The step limit is held at 15 ps, not 20 ps. At fast a 20 ps step across a limiter edge failed
* Newton, no shorter retry converged, and the run stopped with "timestep too small".
tran 5p 2.35u 0 15p
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.en)[0]) lt 0.05 and abs(v(xdut.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xbias.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no waveform written"
  quit
end

* READY BEFORE THE CARRIER WINDOWS
meas tran ready_at when v(ready)=0.5*v(dvdd) rise=1
let ready_early = ready_at lt 2.0u
if ready_early = 0
  echo "READY did not rise, no figure printed"
  quit
end

* SHORT ASSERTED AROUND ITS WINDOW
* SHORT runs from 185 ns to 1385 ns, and its IF window is the last whole IF period in it
meas tran short_min_v min v(xdut.short) from=1.29u to=1.36u
let short_high = short_min_v gt 0.9*vsup
if short_high = 0
  echo "SHORT not asserted through its window, no waveform written"
  quit
end

* WAVEFORMS FOR benches/ifmeasure.py
* IF inside SHORT at 1.30 to 1.35 us, checked at 2.00 to 2.05 us, 2 us after PD falls,
* and settled from 2.15 and 2.30 us
wrdata waves.txt v(ifp) v(ifn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd)

* OPERATING POINT
let load_drop = v(vcc) - v(xdut.ifcp)
let vce_quad = v(xdut.ifcp) - v(xdut.xcore.emp)
let vce_pair = v(xdut.xcore.emp) - v(xdut.xcore.egp1)
let lo_diff = v(xdut.qbp) - v(xdut.qbn)
meas tran load_drop_v avg load_drop from=2.3u to=2.35u
meas tran vce_quad_avg_v avg vce_quad from=2.3u to=2.35u
meas tran vce_pair_avg_v avg vce_pair from=2.3u to=2.35u
meas tran tail_v avg v(xdut.xcore.tail) from=2.3u to=2.35u
meas tran vqb_v avg v(xdut.vqb) from=2.3u to=2.35u
meas tran vgb_v avg v(xdut.vgb) from=2.3u to=2.35u
meas tran ota_input_cm_v avg v(xdut.xif.sump) from=2.3u to=2.35u
meas tran lo_max_v max lo_diff from=2.3u to=2.35u
meas tran lo_min_v min lo_diff from=2.3u to=2.35u
let lo_amplitude_v = (lo_max_v - lo_min_v)/2
print lo_amplitude_v

* QUAD AND PAIR VCE THROUGH THE WAKE-UP
* LO and RF run from the start, so the LO peaks lift the quad-emitter nodes at every step
* of the wake-up. The larger of a and b is (a + b + abs(a - b))/2.
let vce_q1 = v(xdut.ifcp) - v(xdut.xcore.emp)
meas tran q1 max vce_q1
let vce_q2 = v(xdut.ifcn) - v(xdut.xcore.emp)
meas tran q2 max vce_q2
let vce_q3 = v(xdut.ifcn) - v(xdut.xcore.emn)
meas tran q3 max vce_q3
let vce_q4 = v(xdut.ifcp) - v(xdut.xcore.emn)
meas tran q4 max vce_q4
let vce_gp1 = v(xdut.xcore.emp) - v(xdut.xcore.egp1)
meas tran gp1 max vce_gp1
let vce_gp2 = v(xdut.xcore.emp) - v(xdut.xcore.egp2)
meas tran gp2 max vce_gp2
let vce_gp3 = v(xdut.xcore.emp) - v(xdut.xcore.egp3)
meas tran gp3 max vce_gp3
let vce_gp4 = v(xdut.xcore.emp) - v(xdut.xcore.egp4)
meas tran gp4 max vce_gp4
let vce_gn1 = v(xdut.xcore.emn) - v(xdut.xcore.egn1)
meas tran gn1 max vce_gn1
let vce_gn2 = v(xdut.xcore.emn) - v(xdut.xcore.egn2)
meas tran gn2 max vce_gn2
let vce_gn3 = v(xdut.xcore.emn) - v(xdut.xcore.egn3)
meas tran gn3 max vce_gn3
let vce_gn4 = v(xdut.xcore.emn) - v(xdut.xcore.egn4)
meas tran gn4 max vce_gn4
let q12 = (q1 + q2 + abs(q1 - q2))/2
let q34 = (q3 + q4 + abs(q3 - q4))/2
let wake_vce_quad_v = (q12 + q34 + abs(q12 - q34))/2
let gp12 = (gp1 + gp2 + abs(gp1 - gp2))/2
let gp34 = (gp3 + gp4 + abs(gp3 - gp4))/2
let gn12 = (gn1 + gn2 + abs(gn1 - gn2))/2
let gn34 = (gn3 + gn4 + abs(gn3 - gn4))/2
let gp = (gp12 + gp34 + abs(gp12 - gp34))/2
let gn = (gn12 + gn34 + abs(gn12 - gn34))/2
let wake_vce_pair_v = (gp + gn + abs(gp - gn))/2
print wake_vce_quad_v wake_vce_pair_v
.endc
.end
