iq_pdcur: supply current of the I/Q top in power-down
.include ../spice/bias_bank_iq.spice
.include ../spice/csmixer_iq.spice
.include ../flow/wake_seq_routed.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SOLVER
* Sparse, ngspice's default, as in the csmixer decks that start in power-down, whose operating
* points failed on KLU for small moves of temperature. This deck's converged on KLU for 50 runs
* whose temperature moved by up to 0.1 K before the power-down pull-ups of the clamp reference,
* and on Sparse for 20 with them (design notes, "Operating points that rest on rounding").

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
VPD PDS 0 {dvdd}
RPD PDS PD 50
VCLK CLKS 0 pulse(0 {dvdd} 10n 0.5n 0.5n 12n 25n)
RCLK CLKS CLK 50

* RF AND LO RUNNING
VRFP RFPS 0 dc 0 sin(0 14.15m 2.4e9)
VRFN RFNS 0 dc 0 sin(0 -14.15m 2.4e9)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
* -10 dBm sine at 4.76 GHz, 0.283 V peak EMF
VLOP LOPS 0 dc 0 sin(0 0.1415 4.76e9)
VLON LONS 0 dc 0 sin(0 -0.1415 4.76e9)
RLOP LOPS LOP 50
RLON LONS LON 50

* IF LOADS
CIFIP IFIP 0 2p
CIFIN IFIN 0 2p
CIFQP IFQP 0 2p
CIFQN IFQN 0 2p
RIFIP IFIP 0 10k
RIFIN IFIN 0 10k
RIFQP IFQP 0 10k
RIFQN IFQN 0 10k

XDUT VCC 0 DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF PD CLK READY csmixer_iq

* ROUTED SEQUENCER CELLS
* csmixer_iq runs the sequencer's RTL through d_cosim, which draws no current, so
* the routed cells sit beside it on DVDD, PD and CLK to add their leakage and
* the clock gate's switching to the DVDD current.
XSEQ SEQ_BEN CLK SEQ_SHN SEQ_LEN PD SEQ_READY DVDD 0 wake_seq

* level-shifter inputs
CSEQ_BEN SEQ_BEN 0 10f
CSEQ_SHN SEQ_SHN 0 10f
CSEQ_LEN SEQ_LEN 0 10f
CSEQ_READY SEQ_READY 0 10f

.control
set num_threads=1
save i(vcc) i(vdvdd) v(xdut.xana.en) v(xdut.xana.enb) v(xdut.xana.xbias.xbank.ldenb) v(vcc)
tran 10p 200n 0 20p
rusage all

* ENABLES AT A RAIL AT THE FIRST TIME POINT
let vsup = v(vcc)[0]
let rail = abs(v(xdut.xana.en)[0]) lt 0.05 and abs(v(xdut.xana.enb)[0] - vsup) lt 0.05 and abs(v(xdut.xana.xbias.xbank.ldenb)[0] - vsup) lt 0.05
if rail = 0
  echo "enables not at a rail at the first time point, no figure printed"
  quit
end

* CURRENTS
* the macro draws from VCC and DVDD; the bench reference comes from its own source
meas tran ivcc_avg avg i(vcc) from=100n to=200n
meas tran idvdd_avg avg i(vdvdd) from=100n to=200n
let ivcc_only_ua = -1e6*ivcc_avg
let idvdd_ua = -1e6*idvdd_avg
let ivcc_ua = ivcc_only_ua + idvdd_ua
print ivcc_ua ivcc_only_ua idvdd_ua
.endc
.end
