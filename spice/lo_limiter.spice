.subckt lo_limiter LOP LON QBP QBN VQB IBL EN ENB VCC VSS

* INPUT COUPLING
XCIP LOP B1P cap_cmim w=36u l=36u        ; 2 pF, 4 ns with the base resistors
XCIN LON B1N cap_cmim w=36u l=36u
XRIP B1P VLB VSS rppd w=1u l=7.5u
XRIN B1N VLB VSS rppd w=1u l=7.5u

* BASE BIAS
* VLB sits about 0.11 V below VCC, which keeps the first stage under 1.1 V of VCE with the
* LO peaks on top. With the sink off in power-down the resistor pulls VLB to VCC.
XRLB VCC VLB VSS rppd w=1u l=7.5u
XCLB VLB VCC cap_cmim w=26u l=26u
XMLB VLB IBL VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* FIRST STAGE
XQ1P C1N B1P E1 VSS npn13G2
XQ1N C1P B1N E1 VSS npn13G2
XRL1P VCC C1P VSS rppd w=4u l=4.6u       ; 0.3 V swing at 0.95 mA
XRL1N VCC C1N VSS rppd w=4u l=4.6u

* SECOND STAGE
XQ2P C2N C1P E2 VSS npn13G2
XQ2N C2P C1N E2 VSS npn13G2
XRL2P VCC C2P VSS rppd w=4u l=2.6u       ; 0.36 V swing at 2.0 mA
XRL2N VCC C2N VSS rppd w=4u l=2.6u

* OUTPUT COUPLING
XCOP C2P QBP cap_cmim w=26u l=26u        ; 1 pF, large against the quad base load
XCON C2N QBN cap_cmim w=26u l=26u
XROP QBP VQB VSS rppd w=1u l=38u         ; 10 kohm, 10 ns with the 1 pF to keep the tilt near 1%
XRON QBN VQB VSS rppd w=1u l=38u

* TAIL MIRROR
XMD IBL IBL VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMT1 E1 IBL VSS VSS sg13_hv_nmos w=72u l=1u ng=36 as=28.8p ad=28.8p ps=144.8u pd=144.8u       ; 18:1
XMT2 E2 IBL VSS VSS sg13_hv_nmos w=148u l=1u ng=74 as=59.2p ad=59.2p ps=296.8u pd=296.8u      ; 37:1
* The tail drains follow VCC, so l=1u is used to hold the mirror ratio from 3.0 to 3.6 V.

* POWER DOWN
XMPD IBL ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPE1 E1 EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPE2 E2 EN VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* WIRE LOADS
XWB1P B1P VSS cparasitic c=5f
XWB1N B1N VSS cparasitic c=5f
XWC1P C1P VSS cparasitic c=5f
XWC1N C1N VSS cparasitic c=5f
XWC2P C2P VSS cparasitic c=5f
XWC2N C2N VSS cparasitic c=5f
XWE1 E1 VSS cparasitic c=5f
XWE2 E2 VSS cparasitic c=5f
XWQBP QBP VSS cparasitic c=5f
XWQBN QBN VSS cparasitic c=5f

.ends lo_limiter
