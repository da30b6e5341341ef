gain: conversion gain with static enables and a short carrier run
.include ../spice/bias_bank.spice
.include ../spice/lo_limiter.spice
.include ../spice/if_amp.spice

* SOLVER
* Sparse, as in every deck. KLU has no absolute pivot
* tolerance, and its operating point with the enables on failed for 13 of 50 slightly
* resized cores at slow and for one supply mismatch sample at typical, where Sparse
* converged every time.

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
* rf_emf and lo_emf are differential peak EMFs from 2 x 50 ohm. 28.3 mV of RF is -30 dBm
* available, and 0.283 V (-10 dBm) is the strong-RF case of the headroom rows. The LO is a
* sine, whose available power is EMF^2/(8 x 100 ohm), so 0.283 V is -10 dBm.
.param rf_emf = 28.3m
.param lo_emf = 0.283
VRFP RFPS 0 dc 0 sin(0 {rf_emf/2} 2.4e9)
VRFN RFNS 0 dc 0 sin(0 {-rf_emf/2} 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 dc 0 sin(0 {lo_emf/2} 2.38e9)
VLON LONS 0 dc 0 sin(0 {-lo_emf/2} 2.38e9)
RLOP LOPS LOP 50
RLON LONS LON 50

* IF LOADS
CIFP IFP 0 2p
CIFN IFN 0 2p
RIFP IFP 0 10k
RIFN IFN 0 10k

* ANALOG BLOCKS
XBIAS IREF BEN LEN SHN VGB VQB VTN VNB VBP VBC VCL VOCM IBL IBO VPB EN ENB SHORT VCC 0 DVDD bias_bank
XLO LOP LON QBP QBN VQB IBL EN ENB VCC 0 lo_limiter
XCORE RFP RFN QBP QBN IFCP IFCN VGB VTN VNB VBP VBC VCL EN VCC 0 mixer_core
XIF IFCP IFCN IFP IFN IFP IFN CMC CMC VOCM IBO SHORT EN ENB VCC 0 if_amp

* WIRE LOADS
XWQP QBP 0 cparasitic c=20f
XWQN QBN 0 cparasitic c=20f
XWCP IFCP 0 cparasitic c=30f
XWCN IFCN 0 cparasitic c=30f
XWOP IFP 0 cparasitic c=40f
XWON IFN 0 cparasitic c=40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd) v(en) v(enb) v(xbias.ldenb) v(short)
+ v(ifcp) v(ifcn) v(qbp) v(qbn) v(xcore.emp) v(xcore.egp1) v(xcore.emn) v(xcore.egn1)
+ v(xcore.tail) v(vqb) v(xif.sump)
+ v(xcore.egp2) v(xcore.egp3) v(xcore.egp4) v(xcore.egn2) v(xcore.egn3) v(xcore.egn4)
+ v(xlo.c1p) v(xlo.c1n) v(xlo.c2p) v(xlo.c2n) v(xlo.e1) v(xlo.e2) v(xbias.xcb.ecr) v(xbias.xcb.tc) v(xbias.xcb.te)

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* CARRIER RUN
* The coupling networks start at their operating point, so 150 ns settles the 10 ns LO
* coupling and the IF loop; the gain is taken over the IF period from 200 ns and compared
* with the one before it.
tran 5p 250n 0 10p
rusage all

* WAVEFORMS FOR benches/ifmeasure.py
wrdata waves.txt v(ifp) v(ifn) v(rfp) v(rfn) v(vcc) i(vcc) v(dvdd) i(vdvdd)

* OPERATING POINT
let load_drop = v(vcc) - v(ifcp)
let vce_quad = v(ifcp) - v(xcore.emp)
let vce_pair = v(xcore.emp) - v(xcore.egp1)
let lo_diff = v(qbp) - v(qbn)
meas tran load_drop_v avg load_drop from=200n to=250n
meas tran vce_quad_avg_v avg vce_quad from=200n to=250n
meas tran vce_pair_avg_v avg vce_pair from=200n to=250n
* both sides, because mismatch moves each clamp's threshold on its own
let vce_pair_n = v(xcore.emn) - v(xcore.egn1)
meas tran pair_p_max max vce_pair from=150n to=250n
meas tran pair_n_max max vce_pair_n from=150n to=250n
let vce_pair_max_v = (pair_p_max + pair_n_max + abs(pair_p_max - pair_n_max))/2
print vce_pair_max_v
meas tran tail_v avg v(xcore.tail) from=200n to=250n
meas tran ota_input_cm_v avg v(xif.sump) from=200n to=250n
meas tran lo_max_v max lo_diff from=200n to=250n
meas tran lo_min_v min lo_diff from=200n to=250n
let lo_amplitude_v = (lo_max_v - lo_min_v)/2
print lo_amplitude_v

* LARGEST VCE OF EVERY HBT
* The same devices as benches/headroom.sp, over the carrier from 150 ns. The maxima are taken
* with vecmax on an offset wave rather than meas, so the bench prints one figure for all 18.
let early = 100 * (time lt 150e-9)
let q1 = vecmax(v(ifcp) - v(xcore.emp) - early)
let q2 = vecmax(v(ifcn) - v(xcore.emp) - early)
let q3 = vecmax(v(ifcn) - v(xcore.emn) - early)
let q4 = vecmax(v(ifcp) - v(xcore.emn) - early)
let gp1 = vecmax(v(xcore.emp) - v(xcore.egp1) - early)
let gp2 = vecmax(v(xcore.emp) - v(xcore.egp2) - early)
let gp3 = vecmax(v(xcore.emp) - v(xcore.egp3) - early)
let gp4 = vecmax(v(xcore.emp) - v(xcore.egp4) - early)
let gn1 = vecmax(v(xcore.emn) - v(xcore.egn1) - early)
let gn2 = vecmax(v(xcore.emn) - v(xcore.egn2) - early)
let gn3 = vecmax(v(xcore.emn) - v(xcore.egn3) - early)
let gn4 = vecmax(v(xcore.emn) - v(xcore.egn4) - early)
let l1p = vecmax(v(xlo.c1n) - v(xlo.e1) - early)
let l1n = vecmax(v(xlo.c1p) - v(xlo.e1) - early)
let l2p = vecmax(v(xlo.c2n) - v(xlo.e2) - early)
let l2n = vecmax(v(xlo.c2p) - v(xlo.e2) - early)
let cr = vecmax(v(vcc) - v(xbias.xcb.ecr) - early)
let th = vecmax(v(xbias.xcb.tc) - v(xbias.xcb.te) - early)
* the larger of a and b is (a + b + abs(a - b))/2
let q12 = (q1 + q2 + abs(q1 - q2))/2
let q34 = (q3 + q4 + abs(q3 - q4))/2
let quad = (q12 + q34 + abs(q12 - q34))/2
let gp12 = (gp1 + gp2 + abs(gp1 - gp2))/2
let gp34 = (gp3 + gp4 + abs(gp3 - gp4))/2
let gn12 = (gn1 + gn2 + abs(gn1 - gn2))/2
let gn34 = (gn3 + gn4 + abs(gn3 - gn4))/2
let gp = (gp12 + gp34 + abs(gp12 - gp34))/2
let gn = (gn12 + gn34 + abs(gn12 - gn34))/2
let pair = (gp + gn + abs(gp - gn))/2
let l1 = (l1p + l1n + abs(l1p - l1n))/2
let l2 = (l2p + l2n + abs(l2p - l2n))/2
let limiter = (l1 + l2 + abs(l1 - l2))/2
let core = (quad + pair + abs(quad - pair))/2
let bias = (cr + th + abs(cr - th))/2
let rest = (limiter + bias + abs(limiter - bias))/2
let vce_max_v = (core + rest + abs(core - rest))/2
print vce_max_v
.endc
.end
