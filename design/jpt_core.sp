.include jpt_bias.sp
.include jpt_ota.sp

.subckt JPT_CORE AVDD AVSS IBP_1U PWRUP PWRUP_N VIN VCM VOUT
XBIAS AVDD AVSS IBP_1U PWRUP PWRUP_N VBP VBPC JPT_BIAS
XOTA AVDD AVSS VIN VCM VOUT PWRUP PWRUP_N VBP VBPC JPT_OTA
.ends JPT_CORE
