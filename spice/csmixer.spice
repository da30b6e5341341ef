.subckt csmixer VCC VSS DVDD RFP RFN LOP LON IFP IFN IREF PD CLK READY

* ANALOG BLOCKS
XBIAS IREF BEN LEN SHN VGB VQB VTN VNB VBP VBC VCL VOCM IBL IBO VPB EN ENB SHORT VCC VSS DVDD bias_bank
XLO LOP LON QBP QBN VQB IBL EN ENB VCC VSS lo_limiter
XCORE RFP RFN QBP QBN IFCP IFCN VGB VTN VNB VBP VBC VCL EN VCC VSS mixer_core
* the loop-break ports of the IF amplifier are joined here
XIF IFCP IFCN IFP IFN IFP IFN CMC CMC VOCM IBO SHORT EN ENB VCC VSS if_amp

* WIRE LOADS
XWQP QBP VSS cparasitic c=20f
XWQN QBN VSS cparasitic c=20f
XWCP IFCP VSS cparasitic c=30f
XWCN IFCN VSS cparasitic c=30f
XWOP IFP VSS cparasitic c=40f
XWON IFN VSS cparasitic c=40f

* WAKE-UP SEQUENCER
* d_cosim takes the most significant bit first: [pd clk] in, [bias_en load_en if_short ready] out
ASEQI [%vd(PD VSS) %vd(CLK VSS)] [SEQ_PD SEQ_CLK] seq_adc
ASEQ [SEQ_PD SEQ_CLK] [SEQ_BEN SEQ_LEN SEQ_SHN SEQ_READY] seq_cosim
ASEQO [SEQ_BEN SEQ_LEN SEQ_SHN SEQ_READY] [%vd(BEN VSS) %vd(LEN VSS) %vd(SHN VSS) %vd(READY VSS)] seq_dac
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model seq_cosim d_cosim simulation="$ROOT/build/wake_seq_cosim.so" delay=100p
* an unknown output maps to low, so the macro starts in power-down
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p

.ends csmixer
