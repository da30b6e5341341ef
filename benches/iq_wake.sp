iq_wake: gain and common mode of both paths of the I/Q top through the wake-up, and the largest VCE
.include ../spice/bias_bank_iq.spice
.include ../spice/csmixer_iq.spice

* SOLVER
* Sparse, ngspice's default, as in the other decks that start in power-down, whose operating
* points failed on KLU for small moves of temperature (design notes, "Operating points that
* rest on rounding"). This deck runs outside CI, and it has not been run on Sparse.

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
* sines from 2 x 50 ohm: 28.3 mV peak EMF is -30 dBm available, 0.283 V is -10 dBm
VRFP RFPS 0 dc 0 sin(0 14.15m 2.4e9)
VRFN RFNS 0 dc 0 sin(0 -14.15m 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 dc 0 sin(0 0.1415 4.76e9)
VLON LONS 0 dc 0 sin(0 -0.1415 4.76e9)
RLOP LOPS LOP 50
RLON LONS LON 50

* IF LOADS
CIFIP IFIP 0 2p
CIFIN IFIN 0 2p
CIFQP IFQP 0 2p
CIFQN IFQN 0 2p
RIFIP IFIP 0 10k
RIFIN IFIN 0 10k
RIFQP IFQP 0 10k
RIFQN IFQN 0 10k

XDUT VCC 0 DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF PD CLK READY csmixer_iq

* START PULL
* bias_en rises within 75 ns of PD's fall, and the follower sinks ramp over 50 ns after it.
* A 0.2 ns pull on one master output at 200 ns stands in for the noise and mismatch that
* start the divider in silicon.
IKICK xdut.xana.xdiv.mp 0 pulse(0 200u 200n 50p 50p 0.2n 1)

.control
set num_threads=1
* as in the mixer bench: trtol stays at 7 beside the sequencer's XSPICE devices
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ready) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd)
+ v(xdut.xana.en) v(xdut.xana.enb) v(xdut.xana.xbias.xbank.ldenb) v(xdut.xana.short)
+ v(xdut.xana.qip) v(xdut.xana.qin) v(xdut.xana.qqp) v(xdut.xana.qqn)
+ v(xdut.xana.ifcin) v(xdut.xana.ifcip) v(xdut.xana.ifcqn) v(xdut.xana.ifcqp)
+ v(xdut.xana.xbias.xbank.xcb.ecr) v(xdut.xana.xbias.xcbq.ecr) v(xdut.xana.xcorei.egn1)
+ v(xdut.xana.xbias.xbank.xcb.tc) v(xdut.xana.xbias.xbank.xcb.te) v(xdut.xana.xbias.xcbq.tc) v(xdut.xana.xbias.xcbq.te)
+ v(xdut.xana.xcorei.egn2) v(xdut.xana.xcorei.egn3) v(xdut.xana.xcorei.egn4)
+ v(xdut.xana.xcorei.egp1) v(xdut.xana.xcorei.egp2) v(xdut.xana.xcorei.egp3)
+ v(xdut.xana.xcorei.egp4) v(xdut.xana.xcorei.emn) v(xdut.xana.xcorei.emp)
+ v(xdut.xana.xcoreq.egn1) v(xdut.xana.xcoreq.egn2) v(xdut.xana.xcoreq.egn3)
+ v(xdut.xana.xcoreq.egn4) v(xdut.xana.xcoreq.egp1) v(xdut.xana.xcoreq.egp2)
+ v(xdut.xana.xcoreq.egp3) v(xdut.xana.xcoreq.egp4) v(xdut.xana.xcoreq.emn)
+ v(xdut.xana.xcoreq.emp) v(xdut.xana.xdiv.ckbn) v(xdut.xana.xdiv.ckbp) v(xdut.xana.xdiv.e0)
+ v(xdut.xana.xdiv.emh) v(xdut.xana.xdiv.emt) v(xdut.xana.xdiv.esh) v(xdut.xana.xdiv.est)
+ v(xdut.xana.xdiv.etm) v(xdut.xana.xdiv.ets) v(xdut.xana.xdiv.fin) v(xdut.xana.xdiv.fip)
+ v(xdut.xana.xdiv.fqn) v(xdut.xana.xdiv.fqp) v(xdut.xana.xdiv.mn) v(xdut.xana.xdiv.mp)
+ v(xdut.xana.xdiv.sn) v(xdut.xana.xdiv.sp)
* 5 ps step limit for the divider, as in the iq bench (design notes, I/Q top)
tran 5p 2.35u 0 5p
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.xana.en)[0]) lt 0.05 and abs(v(xdut.xana.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xana.xbias.xbank.ldenb)[0] - vsup) lt 0.05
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

* WAVEFORMS FOR benches/iqmeasure.py
* checked at 2.00 to 2.05 us, 2 us after PD falls, and settled from 2.15 and 2.30 us
wrdata waves.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd)

* LO AT THE QUAD BASES
let lo_i = v(xdut.xana.qip) - v(xdut.xana.qin)
let lo_q = v(xdut.xana.qqp) - v(xdut.xana.qqn)
meas tran lo_i_max max lo_i from=2.3u to=2.35u
meas tran lo_i_min min lo_i from=2.3u to=2.35u
meas tran lo_q_max max lo_q from=2.3u to=2.35u
meas tran lo_q_min min lo_q from=2.3u to=2.35u
let lo_amp_i_v = (lo_i_max - lo_i_min)/2
let lo_amp_q_v = (lo_q_max - lo_q_min)/2
print lo_amp_i_v lo_amp_q_v

* LARGEST VCE OF EVERY HBT THROUGH THE WAKE-UP
* LO and RF run from the start, and the divider switches the quads from bias_en on.
* I core: quad, then gm pair
let vce_1 = vecmax(v(xdut.xana.ifcip) - v(xdut.xana.xcorei.emp))
let vce_2 = vecmax(v(xdut.xana.ifcin) - v(xdut.xana.xcorei.emp))
let vce_3 = vecmax(v(xdut.xana.ifcin) - v(xdut.xana.xcorei.emn))
let vce_4 = vecmax(v(xdut.xana.ifcip) - v(xdut.xana.xcorei.emn))
let vce_5 = vecmax(v(xdut.xana.xcorei.emp) - v(xdut.xana.xcorei.egp1))
let vce_6 = vecmax(v(xdut.xana.xcorei.emp) - v(xdut.xana.xcorei.egp2))
let vce_7 = vecmax(v(xdut.xana.xcorei.emp) - v(xdut.xana.xcorei.egp3))
let vce_8 = vecmax(v(xdut.xana.xcorei.emp) - v(xdut.xana.xcorei.egp4))
let vce_9 = vecmax(v(xdut.xana.xcorei.emn) - v(xdut.xana.xcorei.egn1))
let vce_10 = vecmax(v(xdut.xana.xcorei.emn) - v(xdut.xana.xcorei.egn2))
let vce_11 = vecmax(v(xdut.xana.xcorei.emn) - v(xdut.xana.xcorei.egn3))
let vce_12 = vecmax(v(xdut.xana.xcorei.emn) - v(xdut.xana.xcorei.egn4))
* Q core: quad, then gm pair
let vce_13 = vecmax(v(xdut.xana.ifcqp) - v(xdut.xana.xcoreq.emp))
let vce_14 = vecmax(v(xdut.xana.ifcqn) - v(xdut.xana.xcoreq.emp))
let vce_15 = vecmax(v(xdut.xana.ifcqn) - v(xdut.xana.xcoreq.emn))
let vce_16 = vecmax(v(xdut.xana.ifcqp) - v(xdut.xana.xcoreq.emn))
let vce_17 = vecmax(v(xdut.xana.xcoreq.emp) - v(xdut.xana.xcoreq.egp1))
let vce_18 = vecmax(v(xdut.xana.xcoreq.emp) - v(xdut.xana.xcoreq.egp2))
let vce_19 = vecmax(v(xdut.xana.xcoreq.emp) - v(xdut.xana.xcoreq.egp3))
let vce_20 = vecmax(v(xdut.xana.xcoreq.emp) - v(xdut.xana.xcoreq.egp4))
let vce_21 = vecmax(v(xdut.xana.xcoreq.emn) - v(xdut.xana.xcoreq.egn1))
let vce_22 = vecmax(v(xdut.xana.xcoreq.emn) - v(xdut.xana.xcoreq.egn2))
let vce_23 = vecmax(v(xdut.xana.xcoreq.emn) - v(xdut.xana.xcoreq.egn3))
let vce_24 = vecmax(v(xdut.xana.xcoreq.emn) - v(xdut.xana.xcoreq.egn4))
* divider: input buffer, clock pairs, latch pairs, followers
let vce_25 = vecmax(v(xdut.xana.xdiv.ckbp) - v(xdut.xana.xdiv.e0))
let vce_26 = vecmax(v(xdut.xana.xdiv.ckbn) - v(xdut.xana.xdiv.e0))
let vce_27 = vecmax(v(xdut.xana.xdiv.emt) - v(xdut.xana.xdiv.etm))
let vce_28 = vecmax(v(xdut.xana.xdiv.emh) - v(xdut.xana.xdiv.etm))
let vce_29 = vecmax(v(xdut.xana.xdiv.est) - v(xdut.xana.xdiv.ets))
let vce_30 = vecmax(v(xdut.xana.xdiv.esh) - v(xdut.xana.xdiv.ets))
let vce_31 = vecmax(v(xdut.xana.xdiv.mn) - v(xdut.xana.xdiv.emt))
let vce_32 = vecmax(v(xdut.xana.xdiv.mp) - v(xdut.xana.xdiv.emt))
let vce_33 = vecmax(v(xdut.xana.xdiv.mn) - v(xdut.xana.xdiv.emh))
let vce_34 = vecmax(v(xdut.xana.xdiv.mp) - v(xdut.xana.xdiv.emh))
let vce_35 = vecmax(v(xdut.xana.xdiv.sn) - v(xdut.xana.xdiv.est))
let vce_36 = vecmax(v(xdut.xana.xdiv.sp) - v(xdut.xana.xdiv.est))
let vce_37 = vecmax(v(xdut.xana.xdiv.sn) - v(xdut.xana.xdiv.esh))
let vce_38 = vecmax(v(xdut.xana.xdiv.sp) - v(xdut.xana.xdiv.esh))
let vce_39 = vecmax(v(vcc) - v(xdut.xana.xdiv.fip))
let vce_40 = vecmax(v(vcc) - v(xdut.xana.xdiv.fin))
let vce_41 = vecmax(v(vcc) - v(xdut.xana.xdiv.fqp))
let vce_42 = vecmax(v(vcc) - v(xdut.xana.xdiv.fqn))
* clamp replicas and base-current trackers
let vce_43 = vecmax(v(vcc) - v(xdut.xana.xbias.xbank.xcb.ecr))
let vce_44 = vecmax(v(vcc) - v(xdut.xana.xbias.xcbq.ecr))
let vce_45 = vecmax(v(xdut.xana.xbias.xbank.xcb.tc) - v(xdut.xana.xbias.xbank.xcb.te))
let vce_46 = vecmax(v(xdut.xana.xbias.xcbq.tc) - v(xdut.xana.xbias.xcbq.te))

* the larger of a and b is (a + b + abs(a - b))/2
let wake_vce_max_v = vce_1
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46
  let wake_vce_max_v = (wake_vce_max_v + vce_$k + abs(wake_vce_max_v - vce_$k))/2
end
print wake_vce_max_v
.endc
.end
