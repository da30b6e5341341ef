supply: differential IF tone from a 50 mV peak 20 MHz tone on VCC, static enables
.include ../spice/bias_bank.spice
.include ../spice/lo_limiter.spice
.include ../spice/if_amp.spice

* SOLVER
* Sparse, as in every deck. KLU has no absolute pivot
* tolerance, and its operating point with the enables on failed for 13 of 50 slightly
* resized cores at slow and for one supply mismatch sample at typical, where Sparse
* converged every time. With 1 pS from every node to ground it still failed on 2 of the
* 20 samples.

* SUPPLIES AND REFERENCE
* the tone starts at the operating point with zero phase, so nothing steps at t = 0
VCC VCC 0 dc {vdd} sin({vdd} 50m 20e6)
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* ENABLES
* the sequencer is left out and its outputs are held in the active state, SHORT released
VBEN BENS 0 {dvdd}
RBEN BENS BEN 1k
VLEN LENS 0 {dvdd}
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* NO RF, LO AT -10 dBm
RRFP RFP 0 50
RRFN RFN 0 50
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
save v(ifp) v(ifn) v(vcc) v(en) v(enb) v(xbias.ldenb) v(short)

* ENABLES AT A RAIL
op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* TONE RUN
* The tone settles within 50 ns of the operating point. It is taken over the IF period
* from 100 ns and compared with the one before it. The tone is a few tenths of a mV, and
* with the sine LO a 20 ps limit left it wandering by 0.7 mV from one IF period to the next,
* where 10 ps holds it to 1 uV.
tran 5p 150n 0 10p
rusage all

* WAVEFORMS FOR benches/ifmeasure.py
wrdata waves.txt v(ifp) v(ifn)
.endc
.end
