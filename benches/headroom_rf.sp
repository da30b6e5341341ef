headroom_rf: largest collector-emitter voltage of any HBT through power-down and wake-up with RF and LO running
.include ../spice/csmixer.spice

* SOLVER
* Sparse, ngspice's default. With the power-down pull-ups of the clamp reference, this deck's
* operating point failed on KLU for 16 of 30 runs whose temperature moved by up to 0.1 K, and
* on Sparse for none of 30 (design notes, "Operating points that rest on rounding").

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
* One wake-up from power-down at 0.1 us, READY near 1.44 us. Unlike the headroom bench, PD is
* not raised again mid-wake: the clamp gate then starts part way down, and a wake-up from a
* long power-down, with the gate at VCC, gives the pair the higher peak.
VPD PDS 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
RPD PDS PD 50
VCLK CLKS 0 pulse(0 {dvdd} 10n 0.5n 0.5n 12n 25n)
RCLK CLKS CLK 50

* RF AND LO FROM THE START
* rf_emf and lo_emf are differential peak EMFs of sines from 2 x 50 ohm, whose available power
* is EMF^2/(8 x 100 ohm): 0.283 V is -10 dBm and 0.564 V is -4 dBm. Both run from t = 0,
* before PD falls, so the clamps meet the RF peaks while their gate VCL settles.
.param rf_emf = 0.283
.param lo_emf = 0.564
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

XDUT VCC 0 DVDD RFP RFN LOP LON IFP IFN IREF PD CLK READY csmixer

.control
set num_threads=1
save v(vcc) v(dvdd) v(ready) v(xdut.en) v(xdut.enb) v(xdut.xbias.ldenb)
+ v(xdut.ifcp) v(xdut.ifcn) v(xdut.xcore.emp) v(xdut.xcore.emn)
+ v(xdut.xcore.egp1) v(xdut.xcore.egp2) v(xdut.xcore.egp3) v(xdut.xcore.egp4)
+ v(xdut.xcore.egn1) v(xdut.xcore.egn2) v(xdut.xcore.egn3) v(xdut.xcore.egn4)
+ v(xdut.xlo.c1p) v(xdut.xlo.c1n) v(xdut.xlo.c2p) v(xdut.xlo.c2n) v(xdut.xlo.e1) v(xdut.xlo.e2) v(xdut.xbias.xcb.ecr)
+ v(xdut.xbias.xcb.tc) v(xdut.xbias.xcb.te) v(xdut.vcl)
* The carriers run throughout, so the step is held at 15 ps, as in the mixer bench, about 28
* points to an RF period. The run ends soon after READY: the settled pair under RF is the
* headroom bench's.
tran 5p 1.55u 0 15p
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.en)[0]) lt 0.05 and abs(v(xdut.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xbias.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no figure printed"
  quit
end

* READY WITHIN THE RUN
meas tran ready_at when v(ready)=0.5*v(dvdd) rise=1
let ready_early = ready_at lt 1.5u
if ready_early = 0
  echo "READY did not rise by 1.5 us, no figure printed"
  quit
end

* COLLECTOR-EMITTER VOLTAGES
* quad, gm pair units, limiter, clamp replica and tracking HBT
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

* the larger of a and b, point by point, is (a + b + abs(a - b))/2
let vq12 = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2))/2
let vq34 = (vce_q3 + vce_q4 + abs(vce_q3 - vce_q4))/2
let vquad = (vq12 + vq34 + abs(vq12 - vq34))/2
let vgp12 = (vce_gp1 + vce_gp2 + abs(vce_gp1 - vce_gp2))/2
let vgp34 = (vce_gp3 + vce_gp4 + abs(vce_gp3 - vce_gp4))/2
let vgn12 = (vce_gn1 + vce_gn2 + abs(vce_gn1 - vce_gn2))/2
let vgn34 = (vce_gn3 + vce_gn4 + abs(vce_gn3 - vce_gn4))/2
let vgp = (vgp12 + vgp34 + abs(vgp12 - vgp34))/2
let vgn = (vgn12 + vgn34 + abs(vgn12 - vgn34))/2
let vpair = (vgp + vgn + abs(vgp - vgn))/2
let vl1 = (vce_l1p + vce_l1n + abs(vce_l1p - vce_l1n))/2
let vl2 = (vce_l2p + vce_l2n + abs(vce_l2p - vce_l2n))/2
let vlim = (vl1 + vl2 + abs(vl1 - vl2))/2
let vbias = (vce_cr + vce_th + abs(vce_cr - vce_th))/2
let vce_quad_v = vecmax(vquad)
let vce_pair_v = vecmax(vpair)
let vce_limiter_v = vecmax(vlim)
let vce_bias_v = vecmax(vbias)
let core = (vce_quad_v + vce_pair_v + abs(vce_quad_v - vce_pair_v))/2
let rest = (vce_limiter_v + vce_bias_v + abs(vce_limiter_v - vce_bias_v))/2
let vce_max_v = (core + rest + abs(core - rest))/2

* WHERE THE PAIR PEAKS, AND THE CLAMP GATE AT THE END
meas tran pair_wake_v max vpair from=0.1u to=1u
meas tran pair_late_v max vpair from=1u to=1.55u
meas tran vcl_end_v avg v(xdut.vcl) from=1.5u to=1.55u
print vce_max_v vce_quad_v vce_pair_v vce_limiter_v vce_bias_v pair_wake_v pair_late_v vcl_end_v
.endc
.end
