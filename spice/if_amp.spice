.subckt if_amp INP INN OUTP OUTN FBP FBN CMO CMG VOCM IBO SHORT EN ENB VCC VSS

* BIAS
XMibo IBO IBO VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u  ; 50 uA unit, long L for mirror accuracy
XMpsink PDIODE IBO VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMpdiode PDIODE PDIODE VCC VCC sg13_hv_pmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u  ; one finger of the sources
XRvbp PDIODE VBP VSS rppd w=1u l=20u
XCvbp VBP VCC cap_cmim w=36.5u l=36.5u  ; 2 pF
XMcsink PCASDIODE IBO VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XRpcas VCC PCASTOP VSS rppd w=1u l=44u  ; 11.5 kohm, about 0.55 V across the sources
XMpcasdiode PCASDIODE PCASDIODE PCASTOP VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
XRvbpc PCASDIODE VBPC VSS rppd w=1u l=20u
XCvbpc VBPC VCC cap_cmim w=26u l=26u  ; 1 pF
XMnsource VBNC VBP VCC VCC sg13_hv_pmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
XRncas VBNC NCASDIODE VSS rppd w=1u l=50u  ; 13 kohm, about 0.6 V across the sinks
XMncasdiode NCASDIODE NCASDIODE VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=2p ad=2p ps=10.8u pd=10.8u

* INPUT RESISTORS
* input switches break the path from the collectors at VCC through Rin, Rf and the output
* loads in power-down. At the collector end their capacitance stays off the virtual ground,
* where it cost 10 degrees of differential margin; 60 ohm on, 3% of Rin.
XMswp INP ENB RSWP VCC sg13_hv_pmos w=100u l=0.4u ng=10 as=40p ad=40p ps=200.8u pd=200.8u
XMswn INN ENB RSWN VCC sg13_hv_pmos w=100u l=0.4u ng=10 as=40p ad=40p ps=200.8u pd=200.8u
XRinp1 RSWP RINP1 VSS rppd w=2u l=3.6u  ; 500 ohm unit
XRinp2 RINP1 RINP2 VSS rppd w=2u l=3.6u
XRinp3 RINP2 RINP3 VSS rppd w=2u l=3.6u
XRinp4 RINP3 SUMP VSS rppd w=2u l=3.6u
XRinn1 RSWN RINN1 VSS rppd w=2u l=3.6u
XRinn2 RINN1 RINN2 VSS rppd w=2u l=3.6u
XRinn3 RINN2 RINN3 VSS rppd w=2u l=3.6u
XRinn4 RINN3 SUMN VSS rppd w=2u l=3.6u

* FEEDBACK NETWORK
XRfp1 SUMP RFP1 VSS rppd w=2u l=9u  ; 1.2 kohm unit
XRfp2 RFP1 RFP2 VSS rppd w=2u l=9u
XRfp3 RFP2 RFP3 VSS rppd w=2u l=9u
XRfp4 RFP3 FBP VSS rppd w=2u l=9u
XRfn1 SUMN RFN1 VSS rppd w=2u l=9u
XRfn2 RFN1 RFN2 VSS rppd w=2u l=9u
XRfn3 RFN2 RFN3 VSS rppd w=2u l=9u
XRfn4 RFN3 FBN VSS rppd w=2u l=9u
XCfp SUMP FBP cap_cmim w=7u l=7u  ; 74 fF, cancels Rf against the pair's gate capacitance
XCfn SUMN FBN cap_cmim w=7u l=7u

* INPUT PAIR
XMtail TAIL IBO VSS VSS sg13_hv_nmos w=150u l=1u ng=30 as=60p ad=60p ps=300.8u pd=300.8u  ; 1.5 mA
XMinp FOLDP SUMP TAIL VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=64p ad=64p ps=320.8u pd=320.8u  ; near 8 mS, sets the 130 MHz crossover
XMinn FOLDN SUMN TAIL VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=64p ad=64p ps=320.8u pd=320.8u

* FOLDED CASCODE
XMsourcep FOLDP VBP VCC VCC sg13_hv_pmos w=240u l=0.6u ng=24 as=96p ad=96p ps=480.8u pd=480.8u  ; 1.2 mA, wide for a low saturation voltage
XMsourcen FOLDN VBP VCC VCC sg13_hv_pmos w=240u l=0.6u ng=24 as=96p ad=96p ps=480.8u pd=480.8u
XMpcasp OUTP VBPC FOLDP VCC sg13_hv_pmos w=80u l=0.45u ng=8 as=32p ad=32p ps=160.8u pd=160.8u  ; 0.45 mA
XMpcasn OUTN VBPC FOLDN VCC sg13_hv_pmos w=80u l=0.45u ng=8 as=32p ad=32p ps=160.8u pd=160.8u
XMncasp OUTP VBNC SINKP VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=16p ad=16p ps=80.8u pd=80.8u
XMncasn OUTN VBNC SINKN VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=16p ad=16p ps=80.8u pd=80.8u
XMsinkp SINKP CMG VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=8p ps=40.8u pd=40.8u  ; short L keeps the CMG pole above 400 MHz
XMsinkn SINKN CMG VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=8p ps=40.8u pd=40.8u

* COMMON-MODE SENSE
XRsensep OUTP CMSENSE VSS rppd w=1u l=154u  ; 40 kohm
XRsensen OUTN CMSENSE VSS rppd w=1u l=154u
XCsensep OUTP CMSENSE cap_cmim w=11.5u l=11.5u
XCsensen OUTN CMSENSE cap_cmim w=11.5u l=11.5u

* COMMON-MODE AMPLIFIER
XMcmtail CMTAIL VBP VCC VCC sg13_hv_pmos w=20u l=0.6u ng=2 as=8p ad=8p ps=40.8u pd=40.8u  ; 0.1 mA
XMcmsense CMMIRROR CMSENSE CMTAIL CMTAIL sg13_hv_pmos w=40u l=0.6u ng=4 as=16p ad=16p ps=80.8u pd=80.8u  ; own well, keeps the tail in saturation at 3.0 V
XMcmref CMO VOCM CMTAIL CMTAIL sg13_hv_pmos w=40u l=0.6u ng=4 as=16p ad=16p ps=80.8u pd=80.8u
XMcmdiode CMMIRROR CMMIRROR VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMcmout CMO CMMIRROR VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
* Rz and Cz load CMO with 2.4 kohm above 20 MHz and leave the full mirror gain
* at DC, so the loop crosses over on the output pole and still holds VOCM within a mV.
XRz CMO CMZERO VSS rppd w=1u l=9u
XCz CMZERO VSS cap_cmim w=36.5u l=36.5u

* IF SHORT
* A switch across the outputs alone fights the loop, which keeps driving the signal into
* it. The summing-node switch takes the differential input and feedback away first, so
* the output switch then holds the outputs together. The summing nodes sit near VCC - 0.85 V,
* too high for an NMOS gate at VCC, hence the PMOS and its own inverter.
XMshinvp SHORTB SHORT VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMshinvn SHORTB SHORT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMshortsum SUMP SHORTB SUMN VCC sg13_hv_pmos w=20u l=0.4u ng=2 as=8p ad=8p ps=40.8u pd=40.8u
* 60u because at VOCM the source-to-bulk voltage leaves little overdrive with slow MOS and
* fast rppd. A PMOS beside it stopped the power-down operating point converging at fast.
XMshort OUTP SHORT OUTN VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=24p ad=24p ps=120.8u pd=120.8u

* POWER DOWN
XMoffibo IBO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffvbp VBP EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffvbpc VBPC EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffvbnc VBNC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMofftail TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMofffoldp FOLDP EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMofffoldn FOLDN EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffsinkp SINKP ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffsinkn SINKN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffcmtail CMTAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffcmmirror CMMIRROR ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffcmo CMO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMoffcmg CMG ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* WIRE LOADS
XWsump SUMP VSS cparasitic c=5f
XWsumn SUMN VSS cparasitic c=5f
XWfoldp FOLDP VSS cparasitic c=5f
XWfoldn FOLDN VSS cparasitic c=5f
XWoutp OUTP VSS cparasitic c=5f
XWoutn OUTN VSS cparasitic c=5f
XWtail TAIL VSS cparasitic c=5f
XWcmsense CMSENSE VSS cparasitic c=5f
XWcmo CMO VSS cparasitic c=5f
XWcmg CMG VSS cparasitic c=5f
.ends
