loop: phase margins of the IF amplifier's differential and common-mode feedback loops

* SUPPLIES AND REFERENCE
VCC VCC 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFS REFS 0 {vdd}
IREF REFS IREF 50u

* CONTROL
* the sequencer is left out and its outputs are held in the active state
VBEN BENS 0 {dvdd}
RBEN BENS BEN 1k
VLEN LENS 0 {dvdd}
RLEN LENS LEN 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k

* RF AND LO PORTS
* no LO, so the quad sits at its balanced operating point
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50

* IF LOADS
CIFP IFP 0 2p
CIFN IFN 0 2p
RIFP IFP 0 10k
RIFN IFN 0 10k

* ANALOG BLOCKS
XBIAS IREF BEN LEN SHN VGB VQB VTN VNB VBP VBC VCL VOCM IBL IBO VPB EN ENB SHORT VCC 0 DVDD bias_bank
XLO LOP LON QBP QBN VQB IBL EN ENB VCC 0 lo_limiter
XCORE RFP RFN QBP QBN IFCP IFCN VGB VTN VNB VBP VBC VCL EN VCC 0 mixer_core
XIF IFCP IFCN IFP IFN FBP FBN CMO CMG VOCM IBO SHORT EN ENB VCC 0 if_amp

* WIRE LOADS
XWQP QBP 0 cparasitic c=20f
XWQN QBN 0 cparasitic c=20f
XWCP IFCP 0 cparasitic c=30f
XWCN IFCN 0 cparasitic c=30f
XWOP IFP 0 cparasitic c=40f
XWON IFN 0 cparasitic c=40f

* LOOP BREAKS
* Every source here is zero at DC, so the operating point is the closed-loop one.
* The N-side sources carry 180 degrees, so each run drives the two sides differentially.
VINJP FBP IFP dc 0 ac 0
VINJN FBN IFN dc 0 ac 0 180
IINJP 0 FBP dc 0 ac 0
IINJN 0 FBN dc 0 ac 0 180
VINJC CMG CMO dc 0 ac 0
IINJC 0 CMG dc 0 ac 0

* COLLECTOR STIMULUS
* differential test current, zero except in the closed-loop run
ISIGP 0 IFCP dc 0 ac 0
ISIGN 0 IFCN dc 0 ac 0 180

.control
set num_threads=1
save v(vcc) v(dvdd) v(en) v(enb) v(xbias.ldenb) v(short) v(ifp) v(ifn) v(fbp) v(fbn) v(cmo) v(cmg)
+ v(ifcp) v(ifcn) i(vinjp) i(vinjn) i(vinjc)
op
let dvdd_level = v(dvdd)
set short_level = "$&dvdd_level"

* ENABLES AT A RAIL
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point, no figure printed"
  quit
end

* BOTH SHORT STATES
* The wake-up short holds SHORT high for 48 clocks with both loops running, so each loop is
* broken with SHORT released and again with it asserted. Figures of the asserted state carry
* _short in their names.
foreach short 0 1
  set tag = ""
  if $short = 1
    set tag = "_short"
    alter vshn dc = $short_level
    op
    let vsup = v(vcc)
    let asserted = abs(v(short) - vsup) lt 0.05
    if asserted = 0
      echo "SHORT not at VCC after the operating point, no figure printed"
      quit
    end
  end

  * DIFFERENTIAL LOOP
  * Tv comes from the voltage run. Ti comes from the current run, as the share of the injected
  * current taken by the amplifier side over the rest. T = (Tv Ti - 1)/(Tv + Ti + 2) is exact
  * for a loop that passes the break once. With SHORT asserted the summing-node switch removes
  * the feedback, so the loop gain stays below unity and its largest value is the figure.
  alter @vinjp[acmag]=0.5
  alter @vinjn[acmag]=0.5
  ac dec 40 100k 3g
  let tv_dm = -(v(ifp) - v(ifn))/(v(fbp) - v(fbn))
  set dm_voltage = $curplot
  alter @vinjp[acmag]=0
  alter @vinjn[acmag]=0
  alter @iinjp[acmag]=0.5
  alter @iinjn[acmag]=0.5
  ac dec 40 100k 3g
  let return_dm = i(vinjp) - i(vinjn)
  let ti_dm = return_dm/(1 - return_dm)
  let tv = {$dm_voltage}.tv_dm
  let t_dm = (tv*ti_dm - 1)/(tv + ti_dm + 2)
  let t_dm_db = db(t_dm)
  let t_dm_phase = 180/pi*cph(t_dm)
  let t_dm_peak_db = vecmax(t_dm_db)
  echo "t_dm{$tag}_peak_db = $&t_dm_peak_db"
  if t_dm_peak_db > 0
    meas ac ugf_dm_hz$tag when t_dm_db=0 fall=1
    meas ac phase_dm_deg$tag find t_dm_phase at=ugf_dm_hz$tag
    let pm_dm_deg = 180 + phase_dm_deg$tag
    echo "pm_dm{$tag}_deg = $&pm_dm_deg"
  else
    echo "differential loop gain{$tag} never reaches unity, no margin printed"
  end
  alter @iinjp[acmag]=0
  alter @iinjn[acmag]=0

  * COMMON-MODE LOOP
  alter @vinjc[acmag]=1
  ac dec 40 100k 3g
  let tv_cm = -v(cmo)/v(cmg)
  set cm_voltage = $curplot
  alter @vinjc[acmag]=0
  alter @iinjc[acmag]=1
  ac dec 40 100k 3g
  let return_cm = i(vinjc)
  let ti_cm = return_cm/(1 - return_cm)
  let tv = {$cm_voltage}.tv_cm
  let t_cm = (tv*ti_cm - 1)/(tv + ti_cm + 2)
  let t_cm_mag = mag(t_cm)
  let t_cm_phase = 180/pi*cph(t_cm)
  meas ac t_cm_20mhz$tag find t_cm_mag at=20e6
  * a failed measure keeps the value set here, so no margin is printed from a stale crossing
  let ugf_cm_hz$tag = 0
  meas ac ugf_cm_hz$tag when t_cm_mag=1 fall=1
  if ugf_cm_hz$tag > 0
    meas ac phase_cm_deg$tag find t_cm_phase at=ugf_cm_hz$tag
    let pm_cm_deg = 180 + phase_cm_deg$tag
    echo "pm_cm{$tag}_deg = $&pm_cm_deg"
  else
    echo "common-mode loop gain{$tag} never falls through unity, no margin printed"
  end
  * closed-loop peaking of T/(1 + T) over its low-frequency value, to 0.01 dB
  let closed_cm = db(t_cm/(1 + t_cm))
  let peak_cm_db = floor(100*(vecmax(closed_cm) - closed_cm[0]) + 0.5)/100
  echo "peak_cm{$tag}_db = $&peak_cm_db"
  alter @iinjc[acmag]=0

  * CLOSED LOOP
  * differential gain from the core collectors to the outputs at 20 MHz; with SHORT released
  * also its peaking over the 1 MHz value to 0.01 dB and its bandwidth, and with SHORT
  * asserted its ratio to the released gain
  alter @isigp[acmag]=0.5
  alter @isign[acmag]=0.5
  ac dec 40 100k 3g
  let gain_dm = db((v(ifp) - v(ifn))/(v(ifcp) - v(ifcn)))
  meas ac gain_dm_20mhz_db$tag find gain_dm at=20e6
  if $short = 0
    set gain_released = "$&gain_dm_20mhz_db"
    meas ac gain_dm_1mhz_db find gain_dm at=1e6
    let peak_dm_db = floor(100*(vecmax(gain_dm) - gain_dm_1mhz_db) + 0.5)/100
    echo "peak_dm_db = $&peak_dm_db"
    let gain_dm_3db = gain_dm_1mhz_db - 3
    meas ac bw_dm_hz when gain_dm=gain_dm_3db fall=1
  else
    let short_gain_db = gain_dm_20mhz_db_short - $gain_released
    echo "short_gain_db = $&short_gain_db"
  end
  alter @isigp[acmag]=0
  alter @isign[acmag]=0
end
rusage all
.endc
.end
