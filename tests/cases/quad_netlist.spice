* Quad of mixer_core in the form of the extracted netlist. The limiter pair below has a
* collector named IFCP, which the rewrite must leave alone because it lies outside mixer_core.
.subckt mixer_core RFP RFN QBP QBN IFCP IFCN VGB VTN VKN VBP VBC VCL EN VCC VSS
XQGP1 emp bp egp1 VSS npn13g2 nx=1
XQGN1 emn bn egn1 VSS npn13g2 nx=1
XQ3 IFCN QBP emn VSS npn13g2 nx=1
XD1 VSS VSS VSS VSS npn13g2 nx=1
XQ4 IFCP QBN emn VSS npn13g2 nx=1
XQ1 IFCP QBP emp VSS npn13g2 nx=1
XQ2 IFCN QBN emp VSS npn13g2 nx=1
C1 emp VSS 4.5f
C2 IFCP IFCN 1p
.ends mixer_core

.subckt lo_limiter LOP LON QBP QBN VQB IBL EN ENB VCC VSS
XQ1P IFCP B1P E1 VSS npn13G2
XQ1N C1P B1N E1 VSS npn13G2
.ends lo_limiter
