gain: conversion gain with static enables and a short carrier run
.include ../spice/bias_bank.spice
.include ../spice/lo_limiter.spice
.include ../spice/if_amp.spice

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
* rf_emf is the differential peak EMF: 28.3 mV is -30 dBm available across 2 x 50 ohm, and
* 0.283 V (-10 dBm) is the strong-RF case of the headroom rows
.param rf_emf = 28.3m
VRFP RFPS 0 dc 0 sin(0 {rf_emf/2} 2.4e9)
VRFN RFNS 0 dc 0 sin(0 {-rf_emf/2} 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 pulse(-0.1 0.1 0 60p 60p 150.08p 420.17p)
VLON LONS 0 pulse(0.1 -0.1 0 60p 60p 150.08p 420.17p)
RLOP LOPS LOP 50
RLON LONS LON 50

* IF LOADS
CIFP IFP 0 2p
CIFN IFN 0 2p
RIFP IFP 0 10k
RIFN IFN 0 10k

* ANALOG BLOCKS
XBIAS IREF BEN LEN SHN VGB VQB VTN VNB VBP VBC VCL VOCM IBL IBO EN ENB SHORT VCC 0 DVDD bias_bank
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
.endc
.end
