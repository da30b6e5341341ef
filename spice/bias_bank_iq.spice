* Each core gets its own base string and clamp gate. One string loaded by both cores' base
* current would sit about 85 mV low at VGB and 42 mV low at VQB. The limiter's current output
* feeds the divider, and one more output biases the second IF amplifier.
.subckt bias_bank_iq IREF BEN LEN SHN VGBI VQBI VCLI VGBQ VQBQ VCLQ VTN VNB VBP VBC VOCM IBD IBOI IBOQ EN ENB SHORT VCC VSS DVDD
XBANK IREF BEN LEN SHN VGBI VQBI VTN VNB VBP VBC VCLI VOCM IBD IBOI VPB EN ENB SHORT VCC VSS DVDD bias_bank
XCBQ VNB EN VQBQ VGBQ VCLQ VCC VSS bias_core_bias
XMPOQ IBOQ VPB VCC VCC sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u      ; 50 uA as IBO
.ends bias_bank_iq
