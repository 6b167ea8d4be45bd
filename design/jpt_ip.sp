.include jpt_top.sp

* The sequencer view (d_cosim or kit cells) comes from the deck, which includes
* exactly one file that defines JPT_SEQ.
.subckt JPT_IP AVDD AVSS IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON
XTOP AVDD AVSS IBP_1U PWRUP FASTCHG PRECHG AMB_MODE AMB_SAMPLE VIN VCM VOUT JPT_TOP
XSEQ AVDD AVSS PWRUP CLK AMB_EN READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE JPT_SEQ
CW_FASTCHG FASTCHG AVSS 20f
CW_PRECHG PRECHG AVSS 20f
CW_AMB_SAMPLE AMB_SAMPLE AVSS 20f
CW_AMB_MODE AMB_MODE AVSS 20f
.ends JPT_IP
