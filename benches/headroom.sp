headroom: largest collector-emitter voltage of any HBT through power-down, wake-up and strong RF
.include ../spice/csmixer.spice

* SOLVER
* Sparse, ngspice's default. With the power-down pull-ups of the clamp reference, this deck's
* operating point failed on KLU for 16 of 60 runs whose temperature moved by up to 0.1 K, and
* on Sparse for none of 100 (design notes, "Operating points that rest on rounding").

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
* wake at 0.2 us, PD again mid-short at 0.6 us, wake again at 0.8 us, READY near 2.13 us
VPD PDS 0 pwl(0 {dvdd} 200n {dvdd} 201n 0 600n 0 601n {dvdd} 800n {dvdd} 801n 0)
RPD PDS PD 50
VCLK CLKS 0 pulse(0 {dvdd} 10n 0.5n 0.5n 12n 25n)
RCLK CLKS CLK 50

* RF AND LO FROM READY ON
* -30 dBm from 2.15 us, -10 dBm (0.283 V peak EMF) from 2.35 us, phase-aligned
VRFP RFPS RFP2 dc 0 sin(0 14.15m 2.4e9 2.15u)
VRFN RFNS RFN2 dc 0 sin(0 -14.15m 2.4e9 2.15u)
VRFP2 RFP2 0 dc 0 sin(0 127.3m 2.4e9 2.35u)
VRFN2 RFN2 0 dc 0 sin(0 -127.3m 2.4e9 2.35u)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
* LO at -10 dBm, a sine of 0.283 V peak EMF
VLOP LOPS 0 dc 0 sin(0 0.1415 2.38e9 2.15u)
VLON LONS 0 dc 0 sin(0 -0.1415 2.38e9 2.15u)
VSTART START 0 pulse(0 1 2.15u 10p 10p 1u 2u)
RSTART START 0 1meg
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
save v(vcc) v(dvdd) v(ready) v(xdut.en) v(xdut.enb) v(xdut.xbias.ldenb)
+ v(xdut.ifcp) v(xdut.ifcn) v(xdut.xcore.emp) v(xdut.xcore.emn)
+ v(xdut.xcore.egp1) v(xdut.xcore.egp2) v(xdut.xcore.egp3) v(xdut.xcore.egp4)
+ v(xdut.xcore.egn1) v(xdut.xcore.egn2) v(xdut.xcore.egn3) v(xdut.xcore.egn4)
+ v(xdut.xlo.c1p) v(xdut.xlo.c1n) v(xdut.xlo.c2p) v(xdut.xlo.c2n) v(xdut.xlo.e1) v(xdut.xlo.e2) v(xdut.xbias.xcb.ecr)
+ v(xdut.xbias.xcb.tc) v(xdut.xbias.xcb.te)
* No step limit below the LO: the wake-up has no carrier, and from 2.15 us the truncation
* error sets the step. A sine sets no breakpoint where it starts, so VSTART puts one at
* 2.15 us. Without it a 1 ns step ran into the first LO swing at fast and slow, failed
* Newton and stopped the run with "timestep too small".
tran 5p 2.55u 0 1n
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.en)[0]) lt 0.05 and abs(v(xdut.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xbias.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no figure printed"
  quit
end

* READY BEFORE THE CARRIER WINDOWS
meas tran ready_at when v(ready)=0.5*v(dvdd) rise=1
let ready_early = ready_at lt 2.15u
if ready_early = 0
  echo "READY did not rise, no figure printed"
  quit
end

* COLLECTOR-EMITTER VOLTAGES
let vce_q1 = v(xdut.ifcp) - v(xdut.xcore.emp)
let vce_q2 = v(xdut.ifcn) - v(xdut.xcore.emp)
let vce_q3 = v(xdut.ifcn) - v(xdut.xcore.emn)
let vce_q4 = v(xdut.ifcp) - v(xdut.xcore.emn)
let vce_gp1 = v(xdut.xcore.emp) - v(xdut.xcore.egp1)
let vce_gp2 = v(xdut.xcore.emp) - v(xdut.xcore.egp2)
let vce_gp3 = v(xdut.xcore.emp) - v(xdut.xcore.egp3)
let vce_gp4 = v(xdut.xcore.emp) - v(xdut.xcore.egp4)
let vce_gn1 = v(xdut.xcore.emn) - v(xdut.xcore.egn1)
let vce_gn2 = v(xdut.xcore.emn) - v(xdut.xcore.egn2)
let vce_gn3 = v(xdut.xcore.emn) - v(xdut.xcore.egn3)
let vce_gn4 = v(xdut.xcore.emn) - v(xdut.xcore.egn4)
let vce_l1p = v(xdut.xlo.c1n) - v(xdut.xlo.e1)
let vce_l1n = v(xdut.xlo.c1p) - v(xdut.xlo.e1)
let vce_l2p = v(xdut.xlo.c2n) - v(xdut.xlo.e2)
let vce_l2n = v(xdut.xlo.c2p) - v(xdut.xlo.e2)
let vce_cr = v(vcc) - v(xdut.xbias.xcb.ecr)
let vce_th = v(xdut.xbias.xcb.tc) - v(xdut.xbias.xcb.te)
meas tran q1 max vce_q1
meas tran q2 max vce_q2
meas tran q3 max vce_q3
meas tran q4 max vce_q4
meas tran gp1 max vce_gp1
meas tran gp2 max vce_gp2
meas tran gp3 max vce_gp3
meas tran gp4 max vce_gp4
meas tran gn1 max vce_gn1
meas tran gn2 max vce_gn2
meas tran gn3 max vce_gn3
meas tran gn4 max vce_gn4
meas tran l1p max vce_l1p
meas tran l1n max vce_l1n
meas tran l2p max vce_l2p
meas tran l2n max vce_l2n
meas tran cr max vce_cr
meas tran th max vce_th
let vce_bias_v = (cr + th + abs(cr - th))/2
* the larger of a and b is (a + b + abs(a - b))/2
let q12 = (q1 + q2 + abs(q1 - q2))/2
let q34 = (q3 + q4 + abs(q3 - q4))/2
let vce_quad_v = (q12 + q34 + abs(q12 - q34))/2
let gp12 = (gp1 + gp2 + abs(gp1 - gp2))/2
let gp34 = (gp3 + gp4 + abs(gp3 - gp4))/2
let gn12 = (gn1 + gn2 + abs(gn1 - gn2))/2
let gn34 = (gn3 + gn4 + abs(gn3 - gn4))/2
let gp = (gp12 + gp34 + abs(gp12 - gp34))/2
let gn = (gn12 + gn34 + abs(gn12 - gn34))/2
let vce_pair_v = (gp + gn + abs(gp - gn))/2
let l1 = (l1p + l1n + abs(l1p - l1n))/2
let l2 = (l2p + l2n + abs(l2p - l2n))/2
let vce_limiter_v = (l1 + l2 + abs(l1 - l2))/2
let core = (vce_quad_v + vce_pair_v + abs(vce_quad_v - vce_pair_v))/2
let rest = (vce_limiter_v + vce_bias_v + abs(vce_limiter_v - vce_bias_v))/2
let vce_max_v = (core + rest + abs(core - rest))/2

* WHERE THE QUAD AND PAIR PEAK
meas tran pair_wake_v max vce_gp1 from=0 to=2.15u
* no LO or RF runs before 2.15 us, so the four quad devices see the same voltages
meas tran quad_wake_v max vce_q1 from=0 to=2.15u
meas tran pair_rf30_v max vce_gp1 from=2.15u to=2.35u
meas tran pair_rf10_v max vce_gp1 from=2.35u to=2.55u
print vce_max_v vce_quad_v vce_pair_v vce_limiter_v vce_bias_v
.endc
.end
