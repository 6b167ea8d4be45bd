model_vcm: wake-up of the common-mode reference and of two cores on it, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp

* SUPPLIES AND CONTROLS
* PRECHG and FASTCHG last t_prechg and t_fastchg, the windows that the sequencer gives them.
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VGATE GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)
VPRECHG PRECHG_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_wake+2n+t_prechg} {vdd} {t_wake+4n+t_prechg} 0)
RPRECHG PRECHG_SRC PRECHG 1k
VFASTCHG FASTCHG_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_wake+2n+t_fastchg} {vdd} {t_wake+4n+t_fastchg} 0)
RFASTCHG FASTCHG_SRC FASTCHG 1k
VFASTCHG_LONG FASTCHG_LONG_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_wake+2n+t_fastchg_long} {vdd}
+ {t_wake+4n+t_fastchg_long} 0)
RFASTCHG_LONG FASTCHG_LONG_SRC FASTCHG_LONG 1k

* REFERENCE ALONE
* The precharge works into a photodiode of its own, so that VIN_PRE and VCM show the
* charge of each switch as its window ends.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XMINV PWRUP_N PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINVN PWRUP_N PWRUP 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XVCM AVDD 0 PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN_PRE JPT_VCM
XPD VIN_PRE 0 BENCH_PD
CW_VCM VCM 0 {c_wire_vcm}
CW_PWRUP_N PWRUP_N 0 {c_wire_pwrup_n}
CW_VIN VIN_PRE 0 {c_wire_vin}
CLOAD VCM 0 1p

* BALANCED WAKE-UP
* Both inputs are on VCM, and the feedback network goes to the precharged photodiode, so the
* output starts from where it floats in the circuit. The follower's current is the charge
* that the waking input pair gives VIN. FASTCHG ends late here, so that the output can settle
* before VCM steps.
XIBP_BALANCED VBENCH 0 IBP_BALANCED GATE_OFF BENCH_IBP
XCORE_BALANCED AVDD 0 IBP_BALANCED PWRUP PWRUP_N_BALANCED VIN_BALANCED VCM_BALANCED VOUT_BALANCED JPT_CORE
EVIN_BALANCED VIN_BALANCED 0 VCM_BALANCED 0 1
XFB_BALANCED VIN_PRE_BALANCED VOUT_BALANCED 0 JPT_FB
XADC_BALANCED VOUT_BALANCED 0 VBENCH VBENCH 0 BENCH_ADC
XVCM_BALANCED AVDD 0 PWRUP PWRUP_N_BALANCED FASTCHG_LONG PRECHG IBP_BALANCED VCM_BALANCED VIN_PRE_BALANCED JPT_VCM
XPD_BALANCED VIN_PRE_BALANCED 0 BENCH_PD
CW_VCM_BALANCED VCM_BALANCED 0 {c_wire_vcm}
CW_PWRUP_N_BALANCED PWRUP_N_BALANCED 0 {c_wire_pwrup_n}
CW_VIN_BALANCED VIN_PRE_BALANCED 0 {c_wire_vin}
CW_VOUT_BALANCED VOUT_BALANCED 0 {c_wire_vout}
CLOAD_BALANCED VCM_BALANCED 0 1p

* WAKE-UP WITH THE INPUT BELOW VCM
* Where this output leaves the balanced one, the first stage has taken over.
XIBP_LOWER VBENCH 0 IBP_LOWER GATE_OFF BENCH_IBP
XCORE_LOWER AVDD 0 IBP_LOWER PWRUP PWRUP_N_LOWER VIN_LOWER VCM_LOWER VOUT_LOWER JPT_CORE
EVIN_LOWER VIN_LOWER SHIFT VCM_LOWER 0 1
VSHIFT SHIFT 0 {-unbalance}
XFB_LOWER VIN_PRE_LOWER VOUT_LOWER 0 JPT_FB
XADC_LOWER VOUT_LOWER 0 VBENCH VBENCH 0 BENCH_ADC
XVCM_LOWER AVDD 0 PWRUP PWRUP_N_LOWER FASTCHG_LONG PRECHG IBP_LOWER VCM_LOWER VIN_PRE_LOWER JPT_VCM
XPD_LOWER VIN_PRE_LOWER 0 BENCH_PD
CW_VCM_LOWER VCM_LOWER 0 {c_wire_vcm}
CW_PWRUP_N_LOWER PWRUP_N_LOWER 0 {c_wire_pwrup_n}
CW_VIN_LOWER VIN_PRE_LOWER 0 {c_wire_vin}
CW_VOUT_LOWER VOUT_LOWER 0 {c_wire_vout}
CLOAD_LOWER VCM_LOWER 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VCM) v(VIN_PRE) v(XVCM.PRE_ON) v(XVCM.FAST_ON) v(VOUT_BALANCED) v(VOUT_LOWER) v(VCM_BALANCED) i(EVIN_BALANCED)
tran 1n 4u 0 2n
let vcm = v(VCM)
let vin_pre = v(VIN_PRE)
let pre_on = v(XVCM.PRE_ON)
let fast_on = v(XVCM.FAST_ON)
let vout_balanced = v(VOUT_BALANCED)
let vout_lower = v(VOUT_LOWER)
let vcm_balanced = v(VCM_BALANCED)
let vin_current = i(EVIN_BALANCED)
wrdata vcm.txt vcm vin_pre pre_on fast_on vout_balanced vout_lower vcm_balanced vin_current
.endc
.end
