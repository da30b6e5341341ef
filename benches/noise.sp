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

* RF INPUT IMPEDANCE
let zin = (v(rfp) - v(rfn))/((v(rfps) - v(rfns) - v(rfp) + v(rfn))/100)
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
print zin_re_ohm zin_im_ohm

* RF STAGE NOISE AT 2.40 GHZ, QUAD STEERED
* The whole noise at the collectors at the carrier is taken as the RF stage's, where the
* source and the coupling shunt the 2 kohm base resistors, and referred to the source EMF by
* the same path's gain. Downconversion then scales this noise and the source's alike, so the
* stage adds en^2 / 4kT0 Rs to the noise factor at any switching efficiency. Rs and the IF
* loads are noiseless. Device names do not survive extraction, so no device is picked out,
* and the little that the loads, quad and IF amplifier put on the collectors at 2.4 GHz,
* where the IF filter shunts them, is counted here as well as in the next part.
* A single frequency leaves no integrated-noise plot, so the spectrum stays current.
noise v(ifcp,ifcn) vrfp lin 1 2.4g 2.4g 1
let density_source = 4*1.380649e-23*290*100
let rf_stage = onoise_spectrum^2/$gain_collectors^2
let f_rf = rf_stage/density_source
let en_rf_nv = 1e9*sqrt(rf_stage)
print en_rf_nv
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
rusage all
.endc
.end
