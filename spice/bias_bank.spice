* Junction areas of every MOS: as = ad = W x 0.4u, ps = pd = 2W + 0.8u.

* LEVEL SHIFTER
* DVDD input, cross-coupled hv PMOS latch on VCC, buffered true and complement outputs
.subckt bias_level_shift IN OUT OUTB VCC DVDD VSS
XMIP INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
* wide inputs: 1.08 V of gate drive must overpower the latch at the slow corner
XMN1 LATB IN VSS VSS sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMN2 LAT INB VSS VSS sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMP1 LATB LAT VCC VCC sg13_hv_pmos w=0.6u l=1u as=0.24p ad=0.24p ps=2u pd=2u
XMP2 LAT LATB VCC VCC sg13_hv_pmos w=0.6u l=1u as=0.24p ad=0.24p ps=2u pd=2u
XMBP1 BUF LATB VCC VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMBN1 BUF LATB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBP2 OUTB BUF VCC VCC sg13_hv_pmos w=8u l=0.4u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMBN2 OUTB BUF VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMBP3 BUFB LAT VCC VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMBN3 BUFB LAT VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBP4 OUT BUFB VCC VCC sg13_hv_pmos w=8u l=0.4u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMBN4 OUT BUFB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
.ends bias_level_shift

* BASE BIAS AND CLAMP GATE OF ONE CORE
.subckt bias_core_bias VNB EN VQB VGB VCL VCC VSS

* BASE BIAS STRING
* 100 uA from VCC: 0.62 V to VQB and 0.85 V more to VGB, trimmed for the base currents drawn.
* In power-down the sink stops and PMOS pull-ups take both to VCC with the core nodes.
XRQ1 VCC Q1 VSS rppd w=1u l=7.8u
XRQ2 Q1 VQB VSS rppd w=1u l=13.6u
XRG1 VQB G1 VSS rppd w=1u l=14.9u
XRG2 G1 VGB VSS rppd w=1u l=14.9u
XMSG VGB VNB VSS VSS sg13_hv_nmos w=24u l=1u as=9.6p ad=9.6p ps=48.8u pd=48.8u
XCQ VQB VCC cap_cmim w=36.5u l=36.5u
XCG VGB VCC cap_cmim w=36.5u l=36.5u
XMUQ VQB EN VCC VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMUG VGB EN VCC VCC sg13_hv_pmos w=16u l=0.4u as=6.4p ad=6.4p ps=32.8u pd=32.8u

* CLAMP REFERENCE
* The gm pair's base current crosses the whole string, so hot and with slow HBTs VGB falls
* further than the tap Q1. X hangs 1.0 Mohm below Q1 and carries the base current of QTH, an
* HBT at about 93 uA, and of the replica XQCR at about 17 uA (3.6 V, slow, 125 C), so X falls
* with the same 1/beta as VGB. Half of 1.0 Mohm cancels the string's extra drop. The other
* half takes out the rise of the rppd drop and of the replica VBE against the pair's. An
* emitter resistor, not a sink, sets QTH's current, so Newton sees a bounded current at the
* operating point, and the current falls at 3.0 V, where the pair has more room and the
* clamps then conduct less at the LO peaks. The switch XMTS sits at QTH's emitter, so
* in power-down the resistor rests at VSS; a resistor floating below an open switch stops the
* I/Q wake-up transient just after PD rises. XCTE spreads QTH's turn-on and turn-off at the
* enable edges over a few ns instead of one time step. In power-down XMUTE holds TE at VCC,
* so QTH is off with no bias and TE is not left to junction leakage.
* The capacitor to Q1 keeps X on Q1 through a supply tone and through the wake-up, where Q1
* falls in tens of ns, which a capacitor to VCC would hold back for a 1 us time constant.
* QTH's thermal node is tied to VSS, which turns its self-heating off: it dissipates 0.1 mW,
* and the model's own thermal node does not converge at the operating point at typical, 125 C.
XRT1 Q1 T1 VSS rppd w=0.5u l=240u
XRT2 T1 T2 VSS rppd w=0.5u l=240u
XRT3 T2 T3 VSS rppd w=0.5u l=240u
XRT4 T3 T4 VSS rppd w=0.5u l=240u
XRT5 T4 T5 VSS rppd w=0.5u l=240u
XRT6 T5 T6 VSS rppd w=0.5u l=240u
XRT7 T6 T7 VSS rppd w=0.5u l=240u
XRT8 T7 X VSS rppd w=0.5u l=240u
XCX X Q1 cap_cmim w=11u l=11u
XQTH TC X TE VSS VSS npn13G2_5t
XRTC VCC TC VSS rppd w=1u l=15u                                        ; holds its VCE near 1 V
XMTS TE EN TS VSS sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u ; ~2 kohm on, source on the resistor
XRTE1 TS TE1 VSS rppd w=1u l=18u                                      ; 4 x 18u, 18.7 kohm: with XMTS 93 uA at
XRTE2 TE1 TE2 VSS rppd w=1u l=18u                                     ; 3.6 V, slow, 125 C, which with XQCR's
XRTE3 TE2 TE3 VSS rppd w=1u l=18u                                     ; three units keeps X within 10 mV of its
XRTE4 TE3 VSS VSS rppd w=1u l=18u                                     ; level with one unit and 4 x 16u
XCTE TE VSS cap_cmim w=8u l=8u                                         ; 0.19 pF, a few ns with 18.7 kohm
XMUTE TE EN VCC VCC sg13_hv_pmos w=0.5u l=0.4u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; smallest usual size: off when awake, and in power-down it feeds only XMTS's leakage

* CLAMP GATE
* X less a VBE and a PMOS VSG at about 6 uA a unit, so the core clamps track the quad and the
* gm pair.
* X sits 0.26 V above VQB at typical.
* Three units, because in power-down VCL sits at VCC and must come down about 2.6 V from
* bias_en on, before load_en starts the tail and bleed about 0.2 us after PD falls. XCCL and
* the clamp gates hold about 1.25 pF, which one unit slewed at about 4 V/us, so VCL arrived
* 0.7 us after PD fell, and with RF at -10 dBm the pair overshot to 1.52 V at slow, 3.6 V and
* 125 C, where the clamps conduct at the RF peaks. Three units slew it three times as fast.
* Decoupled to VCC: referred to VSS, a supply tone modulated the clamps near the LO peaks
* and doubled the differential IF tone.
* The replica's well is on VCC like the clamps', so both carry the same body effect where
* the clamps turn on (quad-emitter node at ECR). In power-down the sinks stop and VCL sits at
* VCC, so nothing but leakage held ECR; XMUCR now takes it to VCC. Left to pA currents, ECR
* and TE made ngspice's power-down operating points fail for millikelvin moves of temperature.
XQCR VCC X ECR VSS npn13G2 Nx=3                                        ; three emitters, one per unit
* The PMOS and sink units repeat the 4u and 1.2u devices: one 12u PMOS on one 3.6u sink put
* VCL 12 to 58 mV off the level of three units over the corners, from narrow-width effects.
XMCL1 VCL VCL ECR VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMCL2 VCL VCL ECR VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMCL3 VCL VCL ECR VCC sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMCS1 VCL VNB VSS VSS sg13_hv_nmos w=1.2u l=1u as=0.48p ad=0.48p ps=3.2u pd=3.2u    ; 1/10 of the 50 uA diode each
XMCS2 VCL VNB VSS VSS sg13_hv_nmos w=1.2u l=1u as=0.48p ad=0.48p ps=3.2u pd=3.2u
XMCS3 VCL VNB VSS VSS sg13_hv_nmos w=1.2u l=1u as=0.48p ad=0.48p ps=3.2u pd=3.2u
XMUC VCL EN VCC VCC sg13_hv_pmos w=0.5u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMUCR ECR EN VCC VCC sg13_hv_pmos w=0.5u l=0.4u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; as XMUTE: carries only leakage, ECR to VCC in power-down
XCCL VCL VCC cap_cmim w=26u l=26u
.ends bias_core_bias

.subckt bias_bank IREF BEN LEN SHN VGB VQB VTN VNB VBP VBC VCL VOCM IBL IBO VPB EN ENB SHORT VCC VSS DVDD

* ENABLES
XLSB BEN EN ENB VCC DVDD VSS bias_level_shift
XLSL LEN LDEN LDENB VCC DVDD VSS bias_level_shift
XLSS SHN SHORT SHORTB VCC DVDD VSS bias_level_shift

* REFERENCE
* 50 uA diode; IREF keeps flowing in power-down, so every output is switched after it
XMREF IREF IREF VSS VSS sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u
XMSN1 IREF EN VNB VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMSP1 IREF ENB VNB VCC sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMDN1 VNB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* CORE TAIL GATE
* switched by load_en and ramped by 20 kohm into the tail gate, about 100 ns, so the bleed
* keeps up and the quad never carries much more than its share on the way up
XMSN2 IREF LDEN VTU VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMSP2 IREF LDENB VTU VCC sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMDN2 VTU LDENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRTN1 VTU VT1 VSS rppd w=1u l=19u
XRTN2 VT1 VT2 VSS rppd w=1u l=19u
XRTN3 VT2 VT3 VSS rppd w=1u l=19u
XRTN4 VT3 VTN VSS rppd w=1u l=19u
XMDN3 VTN LDENB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* BLEED REFERENCE
* replica of the tail at 1/74 of its width feeds a cascoded PMOS diode that is 1/24 of each bleed source
XMNR BPU VTN VSS VSS sg13_hv_nmos w=13u l=1u as=5.2p ad=5.2p ps=26.8u pd=26.8u
XRSR VCC SR VSS rppd w=1u l=13.3u
XMCR CR BPU SR VCC sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=20.8u pd=20.8u
XMKR BPU VBC CR VCC sg13_hv_pmos w=6.67u l=0.4u as=2.7p ad=2.7p ps=14.1u pd=14.1u
XRBP1 BPU BP1 VSS rppd w=1u l=19u
XRBP2 BP1 VBP VSS rppd w=1u l=19u
XCBP VBP VCC cap_cmim w=28u l=28u
* direct pull-up with no filter, so the bleed turns off no later than the tail
XMUP1 VBP LDEN VCC VCC sg13_hv_pmos w=16u l=0.4u as=6.4p ad=6.4p ps=32.8u pd=32.8u

* CASCODE BIAS
* a 2u diode runs at 2.2 overdrives, so the bleed source keeps 1.2 overdrives of drain voltage
XRSC VCC SC VSS rppd w=1u l=13.3u
XMBC VBC VBC SC VCC sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMNC VBC VTN VSS VSS sg13_hv_nmos w=13u l=1u as=5.2p ad=5.2p ps=26.8u pd=26.8u
XCBC VBC VCC cap_cmim w=25u l=25u
XMUP2 VBC LDEN VCC VCC sg13_hv_pmos w=8u l=0.4u as=3.2p ad=3.2p ps=16.8u pd=16.8u

* CURRENT OUTPUTS
XMNP VPB VNB VSS VSS sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u
XMPP VPB VPB VCC VCC sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
XMPL IBL VPB VCC VCC sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
XMPO IBO VPB VCC VCC sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
XMUP3 VPB EN VCC VCC sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* BASE BIAS STRING AND CLAMP GATE
XCB VNB EN VQB VGB VCL VCC VSS bias_core_bias

* OUTPUT COMMON-MODE REFERENCE
* 1.4 V below VCC at 50 uA, decoupled to VCC so a supply tone moves it with the collectors
XRO1 VCC O1 VSS rppd w=1u l=26.7u
XRO2 O1 O2 VSS rppd w=1u l=26.7u
XRO3 O2 O3 VSS rppd w=1u l=26.7u
XRO4 O3 VOCM VSS rppd w=1u l=26.7u
XMON VOCM VNB VSS VSS sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u
XCO VOCM VCC cap_cmim w=40u l=40u

.ends bias_bank
