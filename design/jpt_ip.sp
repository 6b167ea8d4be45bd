.include jpt_top.sp

* The sequencer view (d_cosim or kit cells) comes from the deck, which includes
* exactly one file that defines JPT_SEQ.
.subckt JPT_IP AVDD AVSS IBP_1U PWRUP CLK VIN VCM VOUT READY
XTOP AVDD AVSS IBP_1U PWRUP FASTCHG PRECHG AVSS AVSS VIN VCM VOUT JPT_TOP
XSEQ AVDD AVSS PWRUP CLK READY FASTCHG PRECHG JPT_SEQ
CW_FASTCHG FASTCHG AVSS 20f
CW_PRECHG PRECHG AVSS 20f
.ends JPT_IP
