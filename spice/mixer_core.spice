* Junction areas of every MOS: 0.4 um of contacted diffusion beyond the gate on each side, every strip
* counted as an outer strip (as = ad = W x 0.4u, ps = pd = 2W + 0.8u), which overstates shared drains.
* ng is the number of fingers drawn in layout/mixer_core.tcl; the junction rule above does not use it.

.subckt mixer_core RFP RFN QBP QBN IFCP IFCN VGB VTN VKN VBP VBC VCL EN VCC VSS

* RF COUPLING
* 2.0 pF gives 33 ohm at 2.4 GHz against a pair input of about 45 kohm; two parallel
* units a side, because the kit's MIM generator stops at 30 um
XCRP1 RFP BP cap_cmim w=25.8u l=25.8u
XCRP2 RFP BP cap_cmim w=25.8u l=25.8u
XCRN1 RFN BN cap_cmim w=25.8u l=25.8u
XCRN2 RFN BN cap_cmim w=25.8u l=25.8u
* 4 x 500 ohm to VGB, 2 kohm: carries 2.8 uA of base current with 6 mV of drop
XRBP1 BP BP1 VSS rppd w=1u l=1.66u
XRBP2 BP1 BP2 VSS rppd w=1u l=1.66u
XRBP3 BP2 BP3 VSS rppd w=1u l=1.66u
XRBP4 BP3 VGB VSS rppd w=1u l=1.66u
XRBN1 BN BN1 VSS rppd w=1u l=1.66u
XRBN2 BN1 BN2 VSS rppd w=1u l=1.66u
XRBN3 BN2 BN3 VSS rppd w=1u l=1.66u
XRBN4 BN3 VGB VSS rppd w=1u l=1.66u

* GM PAIR
* four unit HBTs a side at 0.5 mA each, each with its own 240 ohm emitter resistor (60 ohm a side)
XQGP1 EMP BP EGP1 VSS npn13G2
XQGP2 EMP BP EGP2 VSS npn13G2
XQGP3 EMP BP EGP3 VSS npn13G2
XQGP4 EMP BP EGP4 VSS npn13G2
XQGN1 EMN BN EGN1 VSS npn13G2
XQGN2 EMN BN EGN2 VSS npn13G2
XQGN3 EMN BN EGN3 VSS npn13G2
XQGN4 EMN BN EGN4 VSS npn13G2
XREP1 EGP1 TAIL VSS rppd w=1u l=0.66u
XREP2 EGP2 TAIL VSS rppd w=1u l=0.66u
XREP3 EGP3 TAIL VSS rppd w=1u l=0.66u
XREP4 EGP4 TAIL VSS rppd w=1u l=0.66u
XREN1 EGN1 TAIL VSS rppd w=1u l=0.66u
XREN2 EGN2 TAIL VSS rppd w=1u l=0.66u
XREN3 EGN3 TAIL VSS rppd w=1u l=0.66u
XREN4 EGN4 TAIL VSS rppd w=1u l=0.66u

* TAIL
* 4.0 mA, 80 times the 12u diode in bias_bank; 0.28 V overdrive leaves it saturated at 0.41 V (slow, 3.0 V)
XMT TAIL VTN VSS VSS sg13_hv_nmos w=996u l=1u ng=24 as=398.4p ad=398.4p ps=1992.8u pd=1992.8u  ; 41.5u fingers match the 12u replica's current per um, 40u ran 3.4% short

* BLEED SOURCES
* 1.3 mA a side, 24 times the bias_bank replica; 150 ohm degeneration drops 0.2 V and sets the match
XRSP VCC SP VSS rppd w=4u l=2u
XRSN VCC SN VSS rppd w=4u l=2u
XMBP CP VBP SP VCC sg13_hv_pmos w=243.6u l=0.5u ng=6 as=97.44p ad=97.44p ps=488u pd=488u  ; 40.6u fingers match the 10u replica, 40u ran 0.6% short
XMBN CN VBP SN VCC sg13_hv_pmos w=243.6u l=0.5u ng=6 as=97.44p ad=97.44p ps=488u pd=488u
* cascode biased 1.2 overdrives above the source, so the bleed collapses once its drain rises
XMCP EMP VBC CP VCC sg13_hv_pmos w=160u l=0.4u ng=4 as=64p ad=64p ps=320.8u pd=320.8u  ; 24 times XMKR, the bleed sets its current
XMCN EMN VBC CN VCC sg13_hv_pmos w=160u l=0.4u ng=4 as=64p ad=64p ps=320.8u pd=320.8u

* QUAD-EMITTER CLAMPS
* Above -14 dBm the signal current outruns the quad current and the excess bleed lifts the
* quad-emitter node. These PMOS, gated from the 4u replica in bias_bank, sink that excess once
* the gm pair passes about 1.3 V of VCE, and stay off through the LO swing below it. They sink
* about 0.3 mA peak at -10 dBm (slow, 3.6 V) whatever their size. At 120u the pair reached
* 1.49 V there with the extracted core, and mismatch spreads it by about 12 mV sigma.
* The n-well sits on VCC, so its capacitance and the gate-body capacitance stay off the
* node that carries the RF current into the quad.
* The replica's tap was set on 160u drawn in 10u fingers. The gate of a 40u finger has about
* ten times the RC of a 10u one (14 against 1.4 ps), so it follows the node at the LO peaks and
* the clamp sinks less there: 4 x 40.6u gave the pair 8 mV more VCE than 16 x 10.15u.
XMKLP VSS VCL EMP VCC sg13_hv_pmos w=176u l=0.4u ng=4 as=70.4p ad=70.4p ps=352.8u pd=352.8u  ; 44u fingers sink what 160u of 10u fingers did
XMKLN VSS VCL EMN VCC sg13_hv_pmos w=176u l=0.4u ng=4 as=70.4p ad=70.4p ps=352.8u pd=352.8u

* SWITCHING QUAD
XQ1 IFCP QBP EMP VSS npn13G2
XQ2 IFCN QBN EMP VSS npn13G2
XQ3 IFCN QBP EMN VSS npn13G2
XQ4 IFCP QBN EMN VSS npn13G2

* LOADS
* 4 x 170 ohm a side, 680 ohm
XRLP1 VCC LP1 VSS rppd w=2u l=1.05u
XRLP2 LP1 LP2 VSS rppd w=2u l=1.05u
XRLP3 LP2 LP3 VSS rppd w=2u l=1.05u
XRLP4 LP3 IFCP VSS rppd w=2u l=1.05u
XRLN1 VCC LN1 VSS rppd w=2u l=1.05u
XRLN2 LN1 LN2 VSS rppd w=2u l=1.05u
XRLN3 LN2 LN3 VSS rppd w=2u l=1.05u
XRLN4 LN3 IFCN VSS rppd w=2u l=1.05u
* IF filter: 1 pF across the collectors and 0.5 pF from each to VCC, pole near 120 MHz
XCFD IFCP IFCN cap_cmim w=25.8u l=25.8u
XCFP IFCP VCC cap_cmim w=18.3u l=18.3u
XCFN IFCN VCC cap_cmim w=18.3u l=18.3u

* POWER-DOWN PULL-UPS
* Power-down lifts every core node to VCC with the collectors, so no HBT sees a voltage
* and the wake-up only lowers the emitters by their bias.
XMUP EMP EN VCC VCC sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMUN EMN EN VCC VCC sg13_hv_pmos w=1u l=0.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMUT TAIL EN VCC VCC sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* KEEP-ALIVE SINKS
* 0.1 mA on each quad-emitter node and on the tail from bias_en on, so every emitter sits
* at its bias and the quad carries current before load_en starts the tail and bleed
XMKP EMP VKN VSS VSS sg13_hv_nmos w=24u l=1u ng=2 as=9.6p ad=9.6p ps=48.8u pd=48.8u
XMKN EMN VKN VSS VSS sg13_hv_nmos w=24u l=1u ng=2 as=9.6p ad=9.6p ps=48.8u pd=48.8u
XMKT TAIL VKN VSS VSS sg13_hv_nmos w=24u l=1u as=9.6p ad=9.6p ps=48.8u pd=48.8u

.ends mixer_core
