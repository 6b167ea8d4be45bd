.include jpt_top_wires.sp

.subckt JPT_TOP AVDD AVSS IBP_1U PWRUP FASTCHG PRECHG AMB_MODE AMB_SAMPLE VIN VCM VOUT

* CORE AND REFERENCE
XCORE AVDD AVSS IBP_1U PWRUP PWRUP_N VIN VCM VOUT JPT_CORE
XVCM AVDD AVSS PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN JPT_VCM

* AMBIENT CANCELLATION
* AMB_HOLD is the held gate, a test point that only the noise bench drives
XAMB AVDD AVSS IBP_1U AMB_MODE AMB_SAMPLE FASTCHG VIN VOUT AMB_HOLD JPT_AMB

* FEEDBACK
XFB VIN VOUT AVSS JPT_FB

* WIRING BETWEEN THE BLOCKS
XWIRES AVSS AVDD IBP_1U PWRUP PWRUP_N FASTCHG PRECHG AMB_MODE AMB_SAMPLE VIN VCM VOUT JPT_TOP_WIRES
.ends JPT_TOP
