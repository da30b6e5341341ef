* Junction areas of every MOS: as = ad = W x 0.4u, ps = pd = 2W + 0.8u.

.subckt lo_divider LOP LON QIP QIN QQP QQN VQBI VQBQ IBD EN ENB VCC VSS

* INPUT COUPLING
XCIP LOP B0P cap_cmim w=36u l=36u        ; 2 pF, 4 ns with the base resistors
XCIN LON B0N cap_cmim w=36u l=36u
XRIP B0P VLB VSS rppd w=1u l=7.5u        ; 2 kohm
XRIN B0N VLB VSS rppd w=1u l=7.5u

* INPUT BASE BIAS
* VLB sits 0.3 V below VCC, so the buffer keeps its base-collector junction under 0.3 V of
* forward bias at the -4 dBm peaks. With the sink off in power-down the resistor pulls VLB to VCC.
XRLB VCC VLB VSS rppd w=1u l=23u         ; 6 kohm, 0.37 V at 60 uA
XCLB VLB VCC cap_cmim w=26u l=26u
XMLB VLB IBD VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* INPUT BUFFER
* Four units a side: the pair's offset moves the crossings of the input sine and so the duty
* cycle of the clock, and every 1% of duty error is 1.8 degrees of I/Q phase error. With one
* unit a side a mismatch sample gave 74 mV of output offset and 51.4% duty at the clock pairs.
XQ0P1 CKBN B0P E0 VSS npn13G2
XQ0P2 CKBN B0P E0 VSS npn13G2
XQ0P3 CKBN B0P E0 VSS npn13G2
XQ0P4 CKBN B0P E0 VSS npn13G2
XQ0N1 CKBP B0N E0 VSS npn13G2
XQ0N2 CKBP B0N E0 VSS npn13G2
XQ0N3 CKBP B0N E0 VSS npn13G2
XQ0N4 CKBP B0N E0 VSS npn13G2
XRL0P VCC CKBP VSS rppd w=4u l=3.6u      ; 250 ohm, 0.38 V swing at 1.5 mA, limits from -16 dBm up
XRL0N VCC CKBN VSS rppd w=4u l=3.6u

* CLOCK COUPLING
* The clock pairs' bases sit 1.0 V below VCC, near the upper pairs' emitters, so the clock
* peaks forward-bias their collectors by little. With 1.3 V the clock pairs reached 1.46 V of
* VCE at 3.3 V.
XCKP CKBP CKP cap_cmim w=18.3u l=18.3u   ; 0.5 pF against about 60 fF of clock bases
XCKN CKBN CKN cap_cmim w=18.3u l=18.3u
XRKP CKP VCK VSS rppd w=1u l=19u         ; 5 kohm, 2.5 ns with the coupling capacitor
XRKN CKN VCK VSS rppd w=1u l=19u
XRK VCC VCK VSS rppd w=1u l=32.7u        ; 8.5 kohm, 1.0 V at 118 uA
XCK VCK VCC cap_cmim w=26u l=26u
XMK VCK IBD VSS VSS sg13_hv_nmos w=8u l=1u ng=4 as=3.2p ad=3.2p ps=16.8u pd=16.8u      ; 2:1

* MASTER LATCH
* tracks the slave's output, crossed, while CKP is high
XQMCP EMT CKP ETM VSS npn13G2
XQMCN EMH CKN ETM VSS npn13G2
XQMTP MN SN EMT VSS npn13G2
XQMTN MP SP EMT VSS npn13G2
XQMHP MN MP EMH VSS npn13G2
XQMHN MP MN EMH VSS npn13G2
XRMP VCC MP VSS rppd w=4u l=3.25u        ; 225 ohm, 0.38 V peak at the quad bases with 1.6 mA
XRMN VCC MN VSS rppd w=4u l=3.25u

* SLAVE LATCH
* tracks the master while CKN is high, a quarter output period later
XQSCP EST CKN ETS VSS npn13G2
XQSCN ESH CKP ETS VSS npn13G2
XQSTP SN MP EST VSS npn13G2
XQSTN SP MN EST VSS npn13G2
XQSHP SN SP ESH VSS npn13G2
XQSHN SP SN ESH VSS npn13G2
XRSP VCC SP VSS rppd w=4u l=3.25u
XRSN VCC SN VSS rppd w=4u l=3.25u

* TAIL MIRROR
XMD IBD IBD VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMT0 E0 IBD VSS VSS sg13_hv_nmos w=120u l=1u ng=60 as=48p ad=48p ps=240.8u pd=240.8u      ; 30:1
XMTM ETM IBD VSS VSS sg13_hv_nmos w=120u l=1u ng=60 as=48p ad=48p ps=240.8u pd=240.8u     ; 30:1
XMTS ETS IBD VSS VSS sg13_hv_nmos w=120u l=1u ng=60 as=48p ad=48p ps=240.8u pd=240.8u

* EMITTER FOLLOWERS
XQFIP VCC MP FIP VSS npn13G2
XQFIN VCC MN FIN VSS npn13G2
XQFQP VCC SP FQP VSS npn13G2
XQFQN VCC SN FQN VSS npn13G2
* The follower emitters fall about 1 V from VCC on enable and the 1 pF carries the step to
* the quad bases. Their sinks are gated through a 50 ns ramp, five times the output coupling's
* time constant, so the quad bases dip by little on enable and on power-down.
XRFG1 IBD FG1 VSS rppd w=1u l=19u
XRFG2 FG1 FG2 VSS rppd w=1u l=19u
XRFG3 FG2 FG3 VSS rppd w=1u l=19u
XRFG4 FG3 VFG VSS rppd w=1u l=19u
XCFG VFG VSS cap_cmim w=36u l=36u
XMFIP FIP VFG VSS VSS sg13_hv_nmos w=40u l=1u ng=20 as=16p ad=16p ps=80.8u pd=80.8u      ; 10:1, 0.5 mA
XMFIN FIN VFG VSS VSS sg13_hv_nmos w=40u l=1u ng=20 as=16p ad=16p ps=80.8u pd=80.8u
XMFQP FQP VFG VSS VSS sg13_hv_nmos w=40u l=1u ng=20 as=16p ad=16p ps=80.8u pd=80.8u
XMFQN FQN VFG VSS VSS sg13_hv_nmos w=40u l=1u ng=20 as=16p ad=16p ps=80.8u pd=80.8u

* OUTPUT COUPLING
XCOIP FIP QIP cap_cmim w=26u l=26u       ; 1 pF, large against the quad base load
XCOIN FIN QIN cap_cmim w=26u l=26u
XCOQP FQP QQP cap_cmim w=26u l=26u
XCOQN FQN QQN cap_cmim w=26u l=26u
XROIP QIP VQBI VSS rppd w=1u l=38u       ; 10 kohm, 10 ns with the 1 pF as the limiter's
XROIN QIN VQBI VSS rppd w=1u l=38u
XROQP QQP VQBQ VSS rppd w=1u l=38u
XROQN QQN VQBQ VSS rppd w=1u l=38u

* POWER DOWN
XMPD IBD ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPE0 E0 EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPTM ETM EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPTS ETS EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPMT EMT EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPMH EMH EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPST EST EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPSH ESH EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* weak, so the follower emitters rise over about 50 ns, as slowly as their sinks stop
XMPFIP FIP EN VCC VCC sg13_hv_pmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPFIN FIN EN VCC VCC sg13_hv_pmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPFQP FQP EN VCC VCC sg13_hv_pmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPFQN FQN EN VCC VCC sg13_hv_pmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* WIRE LOADS
XWB0P B0P VSS cparasitic c=5f
XWB0N B0N VSS cparasitic c=5f
XWCKBP CKBP VSS cparasitic c=5f
XWCKBN CKBN VSS cparasitic c=5f
XWCKP CKP VSS cparasitic c=10f
XWCKN CKN VSS cparasitic c=10f
XWMP MP VSS cparasitic c=10f
XWMN MN VSS cparasitic c=10f
XWSP SP VSS cparasitic c=10f
XWSN SN VSS cparasitic c=10f
XWE0 E0 VSS cparasitic c=5f
XWETM ETM VSS cparasitic c=5f
XWETS ETS VSS cparasitic c=5f
XWEMT EMT VSS cparasitic c=5f
XWEMH EMH VSS cparasitic c=5f
XWEST EST VSS cparasitic c=5f
XWESH ESH VSS cparasitic c=5f
XWFIP FIP VSS cparasitic c=5f
XWFIN FIN VSS cparasitic c=5f
XWFQP FQP VSS cparasitic c=5f
XWFQN FQN VSS cparasitic c=5f
XWQIP QIP VSS cparasitic c=5f
XWQIN QIN VSS cparasitic c=5f
XWQQP QQP VSS cparasitic c=5f
XWQQN QQN VSS cparasitic c=5f

.ends lo_divider
