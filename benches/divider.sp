divider: division, LO amplitude at both quads, self-oscillation and VCE of the LO divider alone
.include ../spice/bias_bank.spice
.include ../spice/bias_bank_iq.spice
.include ../spice/mixer_core.spice
.include ../spice/lo_divider.spice

* SOLVER
* Sparse with 1 pS from every node to ground. On KLU, with the same shunt, the operating point
* failed at typical in a CI run, and with the power-down pull-ups of the clamp reference for 7
* of 60 runs whose temperature moved by up to 0.1 K, and on Sparse for none of 60. Sparse gives
* the same figures, and one run at typical took 17% more CPU (design notes, "Operating points
* that rest on rounding").
.option rshunt=1e12

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
VDIV VCCD 0 {vdd}                         ; the divider's own supply, for its current
IREF REFS IREF 50u

* ENABLES
* the sequencer is left out and its outputs are held in the active state
VBEN BENS 0 {dvdd}
RBEN BENS BEN 1k
VLEN LENS 0 {dvdd}
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* LO
* lo_emf is the differential peak EMF of a sine from 2 x 50 ohm, whose available power is
* EMF^2/(8 x 100 ohm): 0.283 V at -10 dBm, 0.142 V at -16 dBm and 0.564 V at -4 dBm.
.param lo_emf = 0.283
.param lo_freq = 4.76e9
VLOP LOPS 0 dc 0 sin(0 {lo_emf/2} {lo_freq})
VLON LONS 0 dc 0 sin(0 {-lo_emf/2} {lo_freq})
RLOP LOPS LOP 50
RLON LONS LON 50

* RF INPUTS AT REST
RRFP RFP 0 50
RRFN RFN 0 50

* START PULL
* The divider is fully differential, so its balanced operating point is a solution of the
* transient as well, with or without a clock: without a pull the simulated divider can sit
* there and give no output. A 0.2 ns pull of 200 uA on one master output stands in for the
* noise and mismatch that start it in silicon; it ends 9.6 ns before any measure.
IKICK xdiv.mp 0 pulse(0 200u 0.1n 50p 50p 0.2n 1)

* ANALOG BLOCKS
* As in csmixer_iq: each output pair drives the quad bases of its own mixer_core, and each
* core has its own VGB, VQB and clamp gate from bias_bank_iq. The divider's output coupling
* returns to VQBI and VQBQ, and IBD feeds its tails. The IF amplifiers are left out; IBOI
* and IBOQ go to VCC.
XBIAS IREF BEN LEN SHN VGBI VQBI VCLI VGBQ VQBQ VCLQ VTN VNB VBP VBC VOCM IBD VCC VCC EN ENB SHORT VCC 0 DVDD bias_bank_iq
XDIV LOP LON QIP QIN QQP QQN VQBI VQBQ IBD EN ENB VCCD 0 lo_divider
XCOREI RFP RFN QIP QIN IFCIP IFCIN VGBI VTN VNB VBP VBC VCLI EN VCC 0 mixer_core
XCOREQ RFP RFN QQP QQN IFCQP IFCQN VGBQ VTN VNB VBP VBC VCLQ EN VCC 0 mixer_core

* WIRE LOADS
XWQIP QIP 0 cparasitic c=20f
XWQIN QIN 0 cparasitic c=20f
XWQQP QQP 0 cparasitic c=20f
XWQQN QQN 0 cparasitic c=20f

.control
set num_threads=1
save v(vcc) i(vdiv) v(en) v(enb) v(xbias.xbank.ldenb) v(short) v(lop) v(lon)
+ v(qip) v(qin) v(qqp) v(qqn)
+ v(xdiv.ckbp) v(xdiv.ckbn) v(xdiv.e0) v(xdiv.etm) v(xdiv.ets)
+ v(xdiv.emt) v(xdiv.emh) v(xdiv.est) v(xdiv.esh)
+ v(xdiv.mp) v(xdiv.mn) v(xdiv.sp) v(xdiv.sn)
+ v(vccd) v(xdiv.fip) v(xdiv.fin) v(xdiv.fqp) v(xdiv.fqn)

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.xbank.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* RUNS
* Each run settles for 10 ns, three times the 1 pF and 10 kohm output coupling's time
* constant from a start at its operating point, and is measured over 20 ns, 40 output
* periods or more. The plots are tran1 to tran6 in this order.
*   tran1  4.76 GHz, -10 dBm
*   tran2  4.76 GHz, -16 dBm
*   tran3  4.76 GHz, -4 dBm
*   tran4  4.28 GHz, -10 dBm
*   tran5  5.24 GHz, -10 dBm
*   tran6  no LO
let runs = 0
foreach run 1 2 3 4 5 6
  if $run = 1
    alterparam lo_emf = 0.283
    alterparam lo_freq = 4.76e9
  end
  if $run = 2
    alterparam lo_emf = 0.142
  end
  if $run = 3
    alterparam lo_emf = 0.564
  end
  if $run = 4
    alterparam lo_emf = 0.283
    alterparam lo_freq = 4.28e9
  end
  if $run = 5
    alterparam lo_freq = 5.24e9
  end
  if $run = 6
    alterparam lo_emf = 0
    alterparam lo_freq = 4.76e9
  end
  reset
  * 5 ps step limit for the latch and buffer edges, as the divider_wake and I/Q static
  * benches need: at 10 ps both stopped with "timestep too small" on a divider HBT
  tran 5p 30n 0 5p
  rusage all

  * LO AT THE QUAD BASES
  let lo_i = v(qip) - v(qin)
  let lo_q = v(qqp) - v(qqn)
  meas tran lo_i_max max lo_i from=10n to=30n
  meas tran lo_i_min min lo_i from=10n to=30n
  meas tran lo_q_max max lo_q from=10n to=30n
  meas tran lo_q_min min lo_q from=10n to=30n
  let amp_i = (lo_i_max - lo_i_min)/2
  let amp_q = (lo_q_max - lo_q_min)/2

  * OUTPUT FREQUENCY
  * 40 periods of the I output from the first rising zero crossing after 10 ns
  meas tran t_first when lo_i=0 td=10n rise=1
  meas tran t_last when lo_i=0 td=10n rise=41
  let f_out = 40/(t_last - t_first)

  * LARGEST DIVIDER VCE
  let vce_b = vecmax(v(xdiv.ckbp) - v(xdiv.e0))
  let vce_b = (vce_b + vecmax(v(xdiv.ckbn) - v(xdiv.e0)) + abs(vce_b - vecmax(v(xdiv.ckbn) - v(xdiv.e0))))/2
  let vce_1 = vecmax(v(xdiv.emt) - v(xdiv.etm))
  let vce_2 = vecmax(v(xdiv.emh) - v(xdiv.etm))
  let vce_3 = vecmax(v(xdiv.est) - v(xdiv.ets))
  let vce_4 = vecmax(v(xdiv.esh) - v(xdiv.ets))
  let vce_5 = vecmax(v(xdiv.mn) - v(xdiv.emt))
  let vce_6 = vecmax(v(xdiv.mp) - v(xdiv.emt))
  let vce_7 = vecmax(v(xdiv.mn) - v(xdiv.emh))
  let vce_8 = vecmax(v(xdiv.mp) - v(xdiv.emh))
  let vce_9 = vecmax(v(xdiv.sn) - v(xdiv.est))
  let vce_10 = vecmax(v(xdiv.sp) - v(xdiv.est))
  let vce_11 = vecmax(v(xdiv.sn) - v(xdiv.esh))
  let vce_12 = vecmax(v(xdiv.sp) - v(xdiv.esh))
  let vce_13 = vecmax(v(vccd) - v(xdiv.fip))
  let vce_14 = vecmax(v(vccd) - v(xdiv.fin))
  let vce_15 = vecmax(v(vccd) - v(xdiv.fqp))
  let vce_16 = vecmax(v(vccd) - v(xdiv.fqn))
  * the larger of a and b is (a + b + abs(a - b))/2
  let vce_run = vce_b
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let vce_run = (vce_run + vce_$k + abs(vce_run - vce_$k))/2
  end
  meas tran idiv_avg avg i(vdiv) from=10n to=30n
  let current_ma = -1000*idiv_avg
end

* FIGURES
* 4.76 GHz, amplitudes at the quad bases in volts peak differential
let lo_amp_i_m10_v = tran1.amp_i
let lo_amp_q_m10_v = tran1.amp_q
let lo_amp_i_m16_v = tran2.amp_i
let lo_amp_q_m16_v = tran2.amp_q
let lo_amp_i_m4_v = tran3.amp_i
let lo_amp_q_m4_v = tran3.amp_q
print lo_amp_i_m10_v lo_amp_q_m10_v lo_amp_i_m16_v lo_amp_q_m16_v lo_amp_i_m4_v lo_amp_q_m4_v

* smallest and largest amplitude at the I and Q quad bases over -16, -10 and -4 dBm
* the smaller of a and b is (a + b - abs(a - b))/2, the larger (a + b + abs(a - b))/2
let lo_amp_min_v = tran1.amp_i
let lo_amp_max_v = tran1.amp_i
foreach a tran1.amp_q tran2.amp_i tran2.amp_q tran3.amp_i tran3.amp_q
  let lo_amp_min_v = (lo_amp_min_v + $a - abs(lo_amp_min_v - $a))/2
  let lo_amp_max_v = (lo_amp_max_v + $a + abs(lo_amp_max_v - $a))/2
end
print lo_amp_min_v lo_amp_max_v

* division by exactly two: the output frequency within 0.1% of half the input's, with at least
* 0.1 V of output, over the 40 periods
let ratio_428 = 4.28e9/tran4.f_out
let ratio_524 = 5.24e9/tran5.f_out
let ratio_476 = 4.76e9/tran1.f_out
let ratio_476_m16 = 4.76e9/tran2.f_out
let ratio_476_m4 = 4.76e9/tran3.f_out
let divides_428 = abs(ratio_428 - 2) lt 0.002 and tran4.amp_i gt 0.1
let divides_524 = abs(ratio_524 - 2) lt 0.002 and tran5.amp_i gt 0.1
let divides_476 = abs(ratio_476 - 2) lt 0.002 and tran1.amp_i gt 0.1
let divides_476_m16 = abs(ratio_476_m16 - 2) lt 0.002 and tran2.amp_i gt 0.1
let divides_476_m4 = abs(ratio_476_m4 - 2) lt 0.002 and tran3.amp_i gt 0.1
print ratio_428 ratio_524 ratio_476 ratio_476_m16 ratio_476_m4
print divides_428 divides_524 divides_476 divides_476_m16 divides_476_m4
let divides_all = divides_428 and divides_524 and divides_476 and divides_476_m16 and divides_476_m4
print divides_all

let self_osc_ghz = tran6.f_out/1e9
let self_osc_amp_v = tran6.amp_i
print self_osc_ghz self_osc_amp_v

* divider supply current at 4.76 GHz and -10 dBm, averaged over the measured 20 ns, with the
* 50 uA into IBD
let divider_current_ma = tran1.current_ma + 0.05
print divider_current_ma

let v12 = (tran1.vce_run + tran2.vce_run + abs(tran1.vce_run - tran2.vce_run))/2
let v34 = (tran3.vce_run + tran4.vce_run + abs(tran3.vce_run - tran4.vce_run))/2
let v56 = (tran5.vce_run + tran6.vce_run + abs(tran5.vce_run - tran6.vce_run))/2
let v1234 = (v12 + v34 + abs(v12 - v34))/2
let divider_vce_max_v = (v1234 + v56 + abs(v1234 - v56))/2
print divider_vce_max_v
.endc
.end
