iq: gain, imbalance, quadrature, LO amplitude and operating point of the I/Q top with static enables
.include ../spice/bias_bank_iq.spice
.include ../spice/csmixer_iq.spice

* SOLVER
* Sparse, as in every deck. KLU with 1 pS from every node
* to ground took half the time for the same time points and figures, but its operating point
* failed on 5 of the 16 runs of a CI run, though the same runs had converged on a netlist of
* the core extracted in another order.

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* ENABLES
* the sequencer is left out and its outputs are held in the active state
VBEN BENS 0 {dvdd}
RBEN BENS BEN 1k
VLEN LENS 0 {dvdd}
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* RF AND LO
* rf_emf and lo_emf are differential peak EMFs of sines from 2 x 50 ohm, whose available
* power is EMF^2/(8 x 100 ohm): 28.3 mV of RF is -30 dBm, and 0.283 V of LO is -10 dBm
* (0.142 V at -16 dBm, 0.564 V at -4 dBm). The LO runs at twice the mixing frequency.
.param rf_emf = 28.3m
.param lo_emf = 0.283
VRFP RFPS 0 dc 0 sin(0 {rf_emf/2} 2.4e9)
VRFN RFNS 0 dc 0 sin(0 {-rf_emf/2} 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 dc 0 sin(0 {lo_emf/2} 4.76e9)
VLON LONS 0 dc 0 sin(0 {-lo_emf/2} 4.76e9)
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

XDUT VCC 0 DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF BEN LEN SHN csmixer_iq_analog

* START PULL
* The divider is fully differential, so its balanced state is a solution of the transient
* with the clock running. A 0.2 ns pull on one master output stands in for the noise and
* mismatch that start it in silicon.
IKICK xdut.xdiv.mp 0 pulse(0 200u 0.1n 50p 50p 0.2n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd)
+ v(xdut.en) v(xdut.enb) v(xdut.xbias.xbank.ldenb) v(xdut.short)
+ v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn) v(xdut.vgbi) v(xdut.vqbi) v(xdut.vgbq) v(xdut.vqbq)
+ v(xdut.xcorei.tail) v(xdut.xcoreq.tail)
+ v(xdut.ifcin) v(xdut.ifcip) v(xdut.ifcqn) v(xdut.ifcqp) v(xdut.xbias.xbank.xcb.ecr)
+ v(xdut.xbias.xcbq.ecr) v(xdut.xbias.xbank.xcb.tc) v(xdut.xbias.xbank.xcb.te) v(xdut.xbias.xcbq.tc)
+ v(xdut.xbias.xcbq.te) v(xdut.xcorei.egn1) v(xdut.xcorei.egn2) v(xdut.xcorei.egn3)
+ v(xdut.xcorei.egn4) v(xdut.xcorei.egp1) v(xdut.xcorei.egp2) v(xdut.xcorei.egp3)
+ v(xdut.xcorei.egp4) v(xdut.xcorei.emn) v(xdut.xcorei.emp) v(xdut.xcoreq.egn1)
+ v(xdut.xcoreq.egn2) v(xdut.xcoreq.egn3) v(xdut.xcoreq.egn4) v(xdut.xcoreq.egp1)
+ v(xdut.xcoreq.egp2) v(xdut.xcoreq.egp3) v(xdut.xcoreq.egp4) v(xdut.xcoreq.emn)
+ v(xdut.xcoreq.emp) v(xdut.xdiv.ckbn) v(xdut.xdiv.ckbp) v(xdut.xdiv.e0) v(xdut.xdiv.emh)
+ v(xdut.xdiv.emt) v(xdut.xdiv.esh) v(xdut.xdiv.est) v(xdut.xdiv.etm) v(xdut.xdiv.ets)
+ v(xdut.xdiv.fin) v(xdut.xdiv.fip) v(xdut.xdiv.fqn) v(xdut.xdiv.fqp) v(xdut.xdiv.mn)
+ v(xdut.xdiv.mp) v(xdut.xdiv.sn) v(xdut.xdiv.sp)

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(xdut.en) - vsup) lt 0.05 and abs(v(xdut.enb)) lt 0.05 and abs(v(xdut.xbias.xbank.ldenb)) lt 0.05 and abs(v(xdut.short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* CARRIER RUN
* 100 ns settles the 10 ns LO coupling and the IF loops; the figures come from the IF period
* from 100 ns and are compared with the one before it. Both gains and the Q phase read within
* 0.0003 dB and 0.0003 degrees of the period from 200 ns of a 250 ns run (typical).
* The step limit stays at 5 ps. At 7, 10 and 20 ps, Newton failed to converge in 100 iterations
* on a latch or input buffer edge within 2 ns, and every retry down to a 1e-23 s step failed as
* well, so ngspice stopped with "timestep too small". Trap, KLU, looser tolerances and twice the
* divider's wire loads stopped the same way. A trtol of 1 at 10 ps ran through 5 ns, but on more
* time points than the 5 ps limit takes.
tran 5p 150n 0 5p
rusage all

* WAVEFORMS FOR benches/iqmeasure.py
wrdata waves.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)

* LO AT THE QUAD BASES
let lo_i = v(xdut.qip) - v(xdut.qin)
let lo_q = v(xdut.qqp) - v(xdut.qqn)
meas tran lo_i_max max lo_i from=100n to=150n
meas tran lo_i_min min lo_i from=100n to=150n
meas tran lo_q_max max lo_q from=100n to=150n
meas tran lo_q_min min lo_q from=100n to=150n
let lo_amp_i_v = (lo_i_max - lo_i_min)/2
let lo_amp_q_v = (lo_q_max - lo_q_min)/2
let lo_amp_max_v = (lo_amp_i_v + lo_amp_q_v + abs(lo_amp_i_v - lo_amp_q_v))/2
let lo_amp_min_v = (lo_amp_i_v + lo_amp_q_v - abs(lo_amp_i_v - lo_amp_q_v))/2
print lo_amp_i_v lo_amp_q_v lo_amp_max_v lo_amp_min_v

* POWER
* VCC and DVDD; the bench reference comes from its own source
meas tran ivcc_avg avg i(vcc) from=100n to=150n
meas tran idvdd_avg avg i(vdvdd) from=100n to=150n
let power_mw = -1000*(v(vcc)[0]*ivcc_avg + v(dvdd)[0]*idvdd_avg)
print power_mw

* OPERATING POINT OF EACH CORE
meas tran vgb_i_v avg v(xdut.vgbi) from=100n to=150n
meas tran vgb_q_v avg v(xdut.vgbq) from=100n to=150n
meas tran vqb_i_v avg v(xdut.vqbi) from=100n to=150n
meas tran vqb_q_v avg v(xdut.vqbq) from=100n to=150n
meas tran tail_i_v avg v(xdut.xcorei.tail) from=100n to=150n
meas tran tail_q_v avg v(xdut.xcoreq.tail) from=100n to=150n

* LARGEST VCE OF EVERY HBT
* over the carrier from 50 ns, with vecmax on an offset wave so that one figure covers all
let early = 100 * (time lt 50e-9)
* I core: quad, then gm pair
let vce_1 = vecmax(v(xdut.ifcip) - v(xdut.xcorei.emp) - early)
let vce_2 = vecmax(v(xdut.ifcin) - v(xdut.xcorei.emp) - early)
let vce_3 = vecmax(v(xdut.ifcin) - v(xdut.xcorei.emn) - early)
let vce_4 = vecmax(v(xdut.ifcip) - v(xdut.xcorei.emn) - early)
let vce_5 = vecmax(v(xdut.xcorei.emp) - v(xdut.xcorei.egp1) - early)
let vce_6 = vecmax(v(xdut.xcorei.emp) - v(xdut.xcorei.egp2) - early)
let vce_7 = vecmax(v(xdut.xcorei.emp) - v(xdut.xcorei.egp3) - early)
let vce_8 = vecmax(v(xdut.xcorei.emp) - v(xdut.xcorei.egp4) - early)
let vce_9 = vecmax(v(xdut.xcorei.emn) - v(xdut.xcorei.egn1) - early)
let vce_10 = vecmax(v(xdut.xcorei.emn) - v(xdut.xcorei.egn2) - early)
let vce_11 = vecmax(v(xdut.xcorei.emn) - v(xdut.xcorei.egn3) - early)
let vce_12 = vecmax(v(xdut.xcorei.emn) - v(xdut.xcorei.egn4) - early)
* Q core: quad, then gm pair
let vce_13 = vecmax(v(xdut.ifcqp) - v(xdut.xcoreq.emp) - early)
let vce_14 = vecmax(v(xdut.ifcqn) - v(xdut.xcoreq.emp) - early)
let vce_15 = vecmax(v(xdut.ifcqn) - v(xdut.xcoreq.emn) - early)
let vce_16 = vecmax(v(xdut.ifcqp) - v(xdut.xcoreq.emn) - early)
let vce_17 = vecmax(v(xdut.xcoreq.emp) - v(xdut.xcoreq.egp1) - early)
let vce_18 = vecmax(v(xdut.xcoreq.emp) - v(xdut.xcoreq.egp2) - early)
let vce_19 = vecmax(v(xdut.xcoreq.emp) - v(xdut.xcoreq.egp3) - early)
let vce_20 = vecmax(v(xdut.xcoreq.emp) - v(xdut.xcoreq.egp4) - early)
let vce_21 = vecmax(v(xdut.xcoreq.emn) - v(xdut.xcoreq.egn1) - early)
let vce_22 = vecmax(v(xdut.xcoreq.emn) - v(xdut.xcoreq.egn2) - early)
let vce_23 = vecmax(v(xdut.xcoreq.emn) - v(xdut.xcoreq.egn3) - early)
let vce_24 = vecmax(v(xdut.xcoreq.emn) - v(xdut.xcoreq.egn4) - early)
* divider: input buffer, clock pairs, latch pairs, followers
let vce_25 = vecmax(v(xdut.xdiv.ckbp) - v(xdut.xdiv.e0) - early)
let vce_26 = vecmax(v(xdut.xdiv.ckbn) - v(xdut.xdiv.e0) - early)
let vce_27 = vecmax(v(xdut.xdiv.emt) - v(xdut.xdiv.etm) - early)
let vce_28 = vecmax(v(xdut.xdiv.emh) - v(xdut.xdiv.etm) - early)
let vce_29 = vecmax(v(xdut.xdiv.est) - v(xdut.xdiv.ets) - early)
let vce_30 = vecmax(v(xdut.xdiv.esh) - v(xdut.xdiv.ets) - early)
let vce_31 = vecmax(v(xdut.xdiv.mn) - v(xdut.xdiv.emt) - early)
let vce_32 = vecmax(v(xdut.xdiv.mp) - v(xdut.xdiv.emt) - early)
let vce_33 = vecmax(v(xdut.xdiv.mn) - v(xdut.xdiv.emh) - early)
let vce_34 = vecmax(v(xdut.xdiv.mp) - v(xdut.xdiv.emh) - early)
let vce_35 = vecmax(v(xdut.xdiv.sn) - v(xdut.xdiv.est) - early)
let vce_36 = vecmax(v(xdut.xdiv.sp) - v(xdut.xdiv.est) - early)
let vce_37 = vecmax(v(xdut.xdiv.sn) - v(xdut.xdiv.esh) - early)
let vce_38 = vecmax(v(xdut.xdiv.sp) - v(xdut.xdiv.esh) - early)
let vce_39 = vecmax(v(vcc) - v(xdut.xdiv.fip) - early)
let vce_40 = vecmax(v(vcc) - v(xdut.xdiv.fin) - early)
let vce_41 = vecmax(v(vcc) - v(xdut.xdiv.fqp) - early)
let vce_42 = vecmax(v(vcc) - v(xdut.xdiv.fqn) - early)
* clamp replicas and base-current trackers
let vce_43 = vecmax(v(vcc) - v(xdut.xbias.xbank.xcb.ecr) - early)
let vce_44 = vecmax(v(vcc) - v(xdut.xbias.xcbq.ecr) - early)
let vce_45 = vecmax(v(xdut.xbias.xbank.xcb.tc) - v(xdut.xbias.xbank.xcb.te) - early)
let vce_46 = vecmax(v(xdut.xbias.xcbq.tc) - v(xdut.xbias.xcbq.te) - early)

* the larger of a and b is (a + b + abs(a - b))/2
let vce_max_v = vce_1
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46
  let vce_max_v = (vce_max_v + vce_$k + abs(vce_max_v - vce_$k))/2
end
print vce_max_v
.endc
.end
