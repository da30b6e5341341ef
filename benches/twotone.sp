twotone: third-order intermodulation with static enables, two RF tones at -30 dBm each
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

* RF TONES
* 2.400 and 2.405 GHz, -30 dBm available each (28.3 mV peak EMF differential), from 2 x 50 ohm
VRFP1 RFPS RFPT sin(0 14.15m 2.4e9)
VRFP2 RFPT 0 sin(0 14.15m 2.405e9)
VRFN1 RFNS RFNT sin(0 -14.15m 2.4e9)
VRFN2 RFNT 0 sin(0 -14.15m 2.405e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50

* LO
* -10 dBm sine at 2.38 GHz from 2 x 50 ohm (0.283 V peak EMF). The frequency must be exact:
* a period of 420.17 ps puts the wanted tones 12 kHz off their bins, which leaks about 0.5 mV
* into the IM3 bins.
VLOP LOPS 0 dc 0 sin(0 0.1415 2.38e9)
VLON LONS 0 dc 0 sin(0 -0.1415 2.38e9)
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
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfps) v(rfns) v(vcc) v(en) v(enb) v(xbias.ldenb) v(short)

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* CARRIER RUN
* The IM3 products are steady for any window from 70 ns on. The window from 100 to 300 ns
* holds whole periods of 5 MHz, so of every IF tone and IM3 product, and of both RF tones
* (480 and 481 periods). The IM3 products need a 5 ps step limit, as in the model
* bench's core run.
tran 5p 305n 0 5p
rusage all

* WAVEFORMS FOR benches/ifmeasure.py
wrdata waves.txt v(ifp) v(ifn) v(rfp) v(rfn) v(rfps) v(rfns)
.endc
.end
