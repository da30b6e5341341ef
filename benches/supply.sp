supply: differential IF tone from a 50 mV peak 20 MHz tone on VCC
.include ../spice/csmixer.spice

* SUPPLIES AND REFERENCE
VCC VCC 0 dc {vdd} sin({vdd} 50m 20e6)
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
* PD is high at power-up and falls at 0.1 us; READY rises near 1.43 us
VPD PDS 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
RPD PDS PD 50
VCLK CLKS 0 pulse(0 {dvdd} 10n 0.5n 0.5n 12n 25n)
RCLK CLKS CLK 50

* NO RF
RRFP RFP 0 50
RRFN RFN 0 50

* LO FROM READY ON
VLOP LOPS 0 pulse(-0.1 0.1 1.45u 60p 60p 150.08p 420.17p)
VLON LONS 0 pulse(0.1 -0.1 1.45u 60p 60p 150.08p 420.17p)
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
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(ready) v(xdut.en) v(xdut.enb) v(xdut.xbias.ldenb) v(vcc) v(dvdd)
tran 5p 1.95u 0 20p

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.en)[0]) lt 0.05 and abs(v(xdut.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xbias.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no figure printed"
  quit
end

* READY BEFORE THE LO STARTS
meas tran ready_at when v(ready)=0.5*v(dvdd) rise=1
let ready_early = ready_at lt 1.45u
if ready_early = 0
  echo "READY not high when the LO starts, no figure printed"
  quit
end

* WAVEFORMS FOR benches/ifmeasure.py
* one whole IF period from 1.9 us, 0.45 us after the LO starts
wrdata waves.txt v(ifp) v(ifn)
.endc
.end
