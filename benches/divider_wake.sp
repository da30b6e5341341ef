divider_wake: largest divider and quad VCE through power-down, wake-up and PD raised mid-wake
.include ../spice/bias_bank.spice
.include ../spice/bias_bank_iq.spice
.include ../spice/mixer_core.spice
.include ../spice/lo_divider.spice

* SOLVER AND STEP
* Sparse, not KLU: with KLU the run stopped on a quad HBT with "timestep too small" at 161 ns
* (typical) and 395 ns (slow), both at 3.6 V.
* Step limit 5 ps. At 10 ps the fast run stopped with "timestep too small" 67 ns after bias_en,
* with VLB still 0.14 V under VCC and the input buffer driven into saturation by the -4 dBm
* peaks (design notes, LO divider).

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* ENABLES
* bias_en and load_en as the sequencer gives them, load_en four 25 ns clocks after bias_en:
* bias_en at 20 ns, PD again at 60 ns while the follower sinks ramp, bias_en at 110 ns and
* load_en at 210 ns, PD again at 260 ns while the core's tail ramps, bias_en at 310 ns and
* load_en at 410 ns
VBEN BENS 0 pwl(0 0 20n 0 20.5n {dvdd} 60n {dvdd} 60.5n 0 110n 0 110.5n {dvdd} 260n {dvdd} 260.5n 0 310n 0 310.5n {dvdd})
RBEN BENS BEN 1k
VLEN LENS 0 pwl(0 0 210n 0 210.5n {dvdd} 260n {dvdd} 260.5n 0 410n 0 410.5n {dvdd})
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* LO AT -4 DBM
* 0.564 V peak EMF differential from 2 x 50 ohm, whose available power EMF^2/(8 x 100 ohm)
* is -4 dBm, running throughout
.param lo_emf = 0.564
VLOP LOPS 0 dc 0 sin(0 {lo_emf/2} 4.76e9)
VLON LONS 0 dc 0 sin(0 {-lo_emf/2} 4.76e9)
RLOP LOPS LOP 50
RLON LONS LON 50

* RF INPUTS AT REST
RRFP RFP 0 50
RRFN RFN 0 50

* START PULLS
* The divider wakes in its balanced state, which the symmetric circuit keeps in simulation
* with or without a clock. A 0.2 ns pull of 200 uA on one master output 10 ns after each
* bias_en stands in for the noise and mismatch that start it in silicon.
IKICK xdiv.mp 0 pwl(0 0 30n 0 30.05n 200u 30.25n 200u 30.3n 0 120n 0 120.05n 200u 120.25n 200u 120.3n 0
+ 320n 0 320.05n 200u 320.25n 200u 320.3n 0)

* ANALOG BLOCKS
* The divider alone drives one quad load, the I core; the Q outputs carry a 60 fF stand-in
* for the other quad's bases.
* The bank is bias_bank_iq, wired as in csmixer_iq: the I core on VGBI and VCLI, the divider's
* outputs returned to VQBI and VQBQ, IBD into the divider. IBOI and IBOQ go to VCC.
XBIAS IREF BEN LEN SHN VGBI VQBI VCLI VGBQ VQBQ VCLQ VTN VNB VBP VBC VOCM IBD VCC VCC EN ENB SHORT VCC 0 DVDD bias_bank_iq
XDIV LOP LON QIP QIN QQP QQN VQBI VQBQ IBD EN ENB VCC 0 lo_divider
XCORE RFP RFN QIP QIN IFCP IFCN VGBI VTN VNB VBP VBC VCLI EN VCC 0 mixer_core
CQQP QQP 0 60f
CQQN QQN 0 60f

* WIRE LOADS
XWQIP QIP 0 cparasitic c=20f
XWQIN QIN 0 cparasitic c=20f

.control
set num_threads=1
save v(vcc) v(en) v(enb) v(xbias.xbank.ldenb) v(ifcp) v(ifcn) v(xcore.emp) v(xcore.emn)
+ v(xdiv.ckbp) v(xdiv.ckbn) v(xdiv.e0) v(xdiv.etm) v(xdiv.ets)
+ v(xdiv.emt) v(xdiv.emh) v(xdiv.est) v(xdiv.esh)
+ v(xdiv.mp) v(xdiv.mn) v(xdiv.sp) v(xdiv.sn)
+ v(xdiv.fip) v(xdiv.fin) v(xdiv.fqp) v(xdiv.fqn)
tran 5p 500n 0 5p
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(en)[0]) lt 0.05 and abs(v(enb)[0] - vsup) lt 0.05 and abs(v(xbias.xbank.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no figure printed"
  quit
end

* LARGEST QUAD VCE
let q1 = vecmax(v(ifcp) - v(xcore.emp))
let q2 = vecmax(v(ifcn) - v(xcore.emp))
let q3 = vecmax(v(ifcn) - v(xcore.emn))
let q4 = vecmax(v(ifcp) - v(xcore.emn))
* the larger of a and b is (a + b + abs(a - b))/2
let q12 = (q1 + q2 + abs(q1 - q2))/2
let q34 = (q3 + q4 + abs(q3 - q4))/2
let quad_vce_max_v = (q12 + q34 + abs(q12 - q34))/2

* LARGEST DIVIDER VCE
let vce_0 = vecmax(v(xdiv.ckbp) - v(xdiv.e0))
let vce_1 = vecmax(v(xdiv.ckbn) - v(xdiv.e0))
let vce_2 = vecmax(v(xdiv.emt) - v(xdiv.etm))
let vce_3 = vecmax(v(xdiv.emh) - v(xdiv.etm))
let vce_4 = vecmax(v(xdiv.est) - v(xdiv.ets))
let vce_5 = vecmax(v(xdiv.esh) - v(xdiv.ets))
let vce_6 = vecmax(v(xdiv.mn) - v(xdiv.emt))
let vce_7 = vecmax(v(xdiv.mp) - v(xdiv.emt))
let vce_8 = vecmax(v(xdiv.mn) - v(xdiv.emh))
let vce_9 = vecmax(v(xdiv.mp) - v(xdiv.emh))
let vce_10 = vecmax(v(xdiv.sn) - v(xdiv.est))
let vce_11 = vecmax(v(xdiv.sp) - v(xdiv.est))
let vce_12 = vecmax(v(xdiv.sn) - v(xdiv.esh))
let vce_13 = vecmax(v(xdiv.sp) - v(xdiv.esh))
let vce_14 = vecmax(v(vcc) - v(xdiv.fip))
let vce_15 = vecmax(v(vcc) - v(xdiv.fin))
let vce_16 = vecmax(v(vcc) - v(xdiv.fqp))
let vce_17 = vecmax(v(vcc) - v(xdiv.fqn))
let divider_vce_max_v = vce_0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let divider_vce_max_v = (divider_vce_max_v + vce_$k + abs(divider_vce_max_v - vce_$k))/2
end
let vce_max_v = (quad_vce_max_v + divider_vce_max_v + abs(quad_vce_max_v - divider_vce_max_v))/2
print quad_vce_max_v divider_vce_max_v vce_max_v
.endc
.end
