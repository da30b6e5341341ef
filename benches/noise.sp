noise: double-sideband noise figure estimate from .noise, quad at its switching point plus the RF stage

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* ENABLES
VBEN BENS 0 {dvdd}
RBEN BENS BEN 1k
VLEN LENS 0 {dvdd}
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* RF SOURCE
* the source and load resistors are noiseless, so the output noise is the macro's own
VRFP RFPS 0 dc 0 ac 0.5
VRFN RFNS 0 dc 0 ac 0.5 180
RRFP RFPS RFP 50 noisy=0
RRFN RFNS RFN 50 noisy=0

* LO PORT
RLOP LOP 0 50
RLON LON 0 50

* QUAD STEERING
* The LO path is AC coupled at both ends, so a DC level at LOP/LON never reaches the quad.
* This source pushes a DC current through the 10 kohm base resistors of lo_limiter to steer
* the quad for the gain run (about 0.4 V differential). It is zero for the noise run and open
* in every small-signal analysis.
ISTEER QBN QBP dc 0

* IF LOADS
CIFP IFP 0 2p
CIFN IFN 0 2p
RIFP IFP 0 10k noisy=0
RIFN IFN 0 10k noisy=0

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

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail, no figure printed"
  quit
end

* GAINS WITH THE QUAD STEERED
* The core is linear in this state, so the gain from the pair bases to the IF is taken at
* 20 MHz and the gain from the source to the bases at 2.40 GHz, where the 2 pF coupling is
* transparent. At 20 MHz the coupling alone would cost about 7 dB. The estimate ignores the
* carrier-frequency roll-off of the gm stage and the quad (about 0.1 dB at typical).
alter isteer dc = 20u
ac lin 1 20meg 20meg
let gain_if = mag((v(ifp) - v(ifn))/(v(xcore.bp) - v(xcore.bn)))
set gain_if = "$&gain_if"
ac lin 1 2.4g 2.4g
let gain_pins = mag((v(xcore.bp) - v(xcore.bn))/(v(rfp) - v(rfn)))
let gain_source = mag((v(xcore.bp) - v(xcore.bn))/(v(rfps) - v(rfns)))
let gain_collectors = mag((v(ifcp) - v(ifcn))/(v(rfps) - v(rfns)))
set gain_pins = "$&gain_pins"
set gain_source = "$&gain_source"
set gain_collectors = "$&gain_collectors"

* RF STAGE NOISE AT 2.40 GHZ, QUAD STEERED
* Each RF-stage device's noise at the collectors is taken at the carrier, where the source
* and the coupling shunt the 2 kohm base resistors, and referred to the source EMF by the
* same path's gain. Downconversion then scales this noise and the source's alike, so the
* stage adds en^2 / 4kT0 Rs to the noise factor at any switching efficiency. Rs and the
* IF loads are noiseless, and the quad, loads and IF amplifier are left to the next part.
* A single frequency leaves no integrated-noise plot, so the spectra stay current.
noise v(ifcp,ifcn) vrfp lin 1 2.4g 2.4g 1
* Devices are named as in the schematic netlist, inside the kit's npn13G2 (q.) and
* rppd and MOS (n.) subcircuits: the gm pair and its degeneration, the base resistors,
* the bleed sources and their degeneration, and the clamps, keep-alive sinks and tail.
let pair = 0
let base = 0
let bleed = 0
let node = 0
foreach device q.xcore.xqgp1.qnpn13g2 q.xcore.xqgp2.qnpn13g2 q.xcore.xqgp3.qnpn13g2 q.xcore.xqgp4.qnpn13g2 q.xcore.xqgn1.qnpn13g2 q.xcore.xqgn2.qnpn13g2 q.xcore.xqgn3.qnpn13g2 q.xcore.xqgn4.qnpn13g2
  let pair = pair + onoise_$device^2
end
foreach device n.xcore.xrep1.nr1 n.xcore.xrep2.nr1 n.xcore.xrep3.nr1 n.xcore.xrep4.nr1 n.xcore.xren1.nr1 n.xcore.xren2.nr1 n.xcore.xren3.nr1 n.xcore.xren4.nr1
  let pair = pair + onoise_$device^2
end
foreach device n.xcore.xrbp1.nr1 n.xcore.xrbp2.nr1 n.xcore.xrbp3.nr1 n.xcore.xrbp4.nr1 n.xcore.xrbn1.nr1 n.xcore.xrbn2.nr1 n.xcore.xrbn3.nr1 n.xcore.xrbn4.nr1
  let base = base + onoise_$device^2
end
foreach device n.xcore.xrsp.nr1 n.xcore.xrsn.nr1 n.xcore.xmbp.nsg13_hv_pmos n.xcore.xmbn.nsg13_hv_pmos n.xcore.xmcp.nsg13_hv_pmos n.xcore.xmcn.nsg13_hv_pmos
  let bleed = bleed + onoise_$device^2
end
foreach device n.xcore.xmklp.nsg13_hv_pmos n.xcore.xmkln.nsg13_hv_pmos n.xcore.xmkp.nsg13_hv_nmos n.xcore.xmkn.nsg13_hv_nmos n.xcore.xmkt.nsg13_hv_nmos n.xcore.xmt.nsg13_hv_nmos
  let node = node + onoise_$device^2
end
let density_source = 4*1.380649e-23*290*100
let referred = 1/$gain_collectors^2
let rf_stage = (pair + base + bleed + node)*referred
let f_rf = rf_stage/density_source
let en_rf_nv = 1e9*sqrt(rf_stage)
let en_pair_nv = 1e9*sqrt(pair*referred)
let en_base_nv = 1e9*sqrt(base*referred)
let en_bleed_nv = 1e9*sqrt(bleed*referred)
let en_node_nv = 1e9*sqrt(node*referred)
print en_rf_nv en_pair_nv en_base_nv en_bleed_nv en_node_nv
set f_rf = "$&f_rf"

* QUAD AT ITS SWITCHING POINT, 20 MHZ
* Here the gm pair and bleed noise reach the IF only as common mode, so this part holds the
* quad, loads, LO limiter and IF amplifier, with the quad's own noise at its largest.
alter isteer dc = 0
noise v(ifp,ifn) vrfp lin 5 18meg 22meg
* a sweep leaves the integrated-noise plot current, so step back to the spectra
setplot previous
let vn = onoise_spectrum[2]

* DOUBLE-SIDEBAND NOISE FIGURE
* Source noise 4kT0 Rs, T0 = 290 K, reaches the IF from both sidebands with the conversion
* gain Gc = (2/pi) x base-to-IF gain x source-to-base gain, so the quad part adds
* vn^2 / (2 4kT0 Rs Gc^2). The RF stage adds f_rf with weight one, and the two add.
* Noise folded from the LO harmonics is left out of both parts.
let gc = (2/pi)*$gain_if*$gain_source
let f_quad = vn^2/(2*4*1.380649e-23*290*100*gc^2)
let nf_quad_db = 10*log10(1 + f_quad)
let nf_rf_db = 10*log10(1 + $f_rf)
let nf_dsb_db = 10*log10(1 + f_quad + $f_rf)
let cg_est_db = 20*log10((2/pi)*$gain_if*$gain_pins)
let vn_out_nv = 1e9*vn
print nf_dsb_db nf_quad_db nf_rf_db cg_est_db vn_out_nv
.endc
.end
