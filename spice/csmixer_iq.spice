* ANALOG PART
* Every block and wire of the I/Q top but the sequencer, so that the static-enable benches
* drive BEN, LEN and SHN themselves.
.subckt csmixer_iq_analog VCC VSS DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF BEN LEN SHN

* ANALOG BLOCKS
XBIAS IREF BEN LEN SHN VGBI VQBI VCLI VGBQ VQBQ VCLQ VTN VNB VBP VBC VOCM IBD IBOI IBOQ EN ENB SHORT VCC VSS DVDD bias_bank_iq
* the master latch drives the I quad and the slave the Q quad, so the Q LO lags by 90 degrees
XDIV LOP LON QIP QIN QQP QQN VQBI VQBQ IBD EN ENB VCC VSS lo_divider
XCOREI RFP RFN QIP QIN IFCIP IFCIN VGBI VTN VNB VBP VBC VCLI EN VCC VSS mixer_core
XCOREQ RFP RFN QQP QQN IFCQP IFCQN VGBQ VTN VNB VBP VBC VCLQ EN VCC VSS mixer_core
* the loop-break ports of each IF amplifier are joined here
XIFI IFCIP IFCIN IFIP IFIN IFIP IFIN CMCI CMCI VOCM IBOI SHORT EN ENB VCC VSS if_amp
XIFQ IFCQP IFCQN IFQP IFQN IFQP IFQN CMCQ CMCQ VOCM IBOQ SHORT EN ENB VCC VSS if_amp

* RF FEED
* the pins branch to the two gm pairs through equal lines, 150 um each, about 15 fF a branch
XWRFP RFP VSS cparasitic c=30f
XWRFN RFN VSS cparasitic c=30f

* WIRE LOADS
XWQIP QIP VSS cparasitic c=20f
XWQIN QIN VSS cparasitic c=20f
XWQQP QQP VSS cparasitic c=20f
XWQQN QQN VSS cparasitic c=20f
XWCIP IFCIP VSS cparasitic c=30f
XWCIN IFCIN VSS cparasitic c=30f
XWCQP IFCQP VSS cparasitic c=30f
XWCQN IFCQN VSS cparasitic c=30f
XWOIP IFIP VSS cparasitic c=40f
XWOIN IFIN VSS cparasitic c=40f
XWOQP IFQP VSS cparasitic c=40f
XWOQN IFQN VSS cparasitic c=40f

.ends csmixer_iq_analog

.subckt csmixer_iq VCC VSS DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF PD CLK READY
XANA VCC VSS DVDD RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF BEN LEN SHN csmixer_iq_analog

* WAKE-UP SEQUENCER
* as in csmixer; bias_en also starts the divider
ASEQI [%vd(PD VSS) %vd(CLK VSS)] [SEQ_PD SEQ_CLK] seq_adc
ASEQ [SEQ_PD SEQ_CLK] [SEQ_BEN SEQ_LEN SEQ_SHN SEQ_READY] seq_cosim
ASEQO [SEQ_BEN SEQ_LEN SEQ_SHN SEQ_READY] [%vd(BEN VSS) %vd(LEN VSS) %vd(SHN VSS) %vd(READY VSS)] seq_dac
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model seq_cosim d_cosim simulation="$ROOT/build/wake_seq_cosim.so" delay=100p
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p

.ends csmixer_iq
