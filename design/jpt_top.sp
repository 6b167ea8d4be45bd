.subckt JPT_TOP AVDD AVSS IBP_1U PWRUP FASTCHG PRECHG VIN VCM VOUT

* CORE AND REFERENCE
XCORE AVDD AVSS IBP_1U PWRUP PWRUP_N VIN VCM VOUT JPT_CORE
XVCM AVDD AVSS PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN JPT_VCM

* FEEDBACK
XFB VIN VOUT AVSS JPT_FB

* TOP-LEVEL ROUTING ESTIMATE
CW_VCM VCM AVSS 30f
CW_PWRUP_N PWRUP_N AVSS 20f
.ends JPT_TOP
