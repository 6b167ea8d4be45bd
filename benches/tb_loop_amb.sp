tb_loop_amb: phase margin of the transimpedance loop while the ambient is sampled, Tian probe at the OTA input
.include design/jpt_top_wires.sp
.include benches/lib/parts.sp

.param i_amb=0

* SUPPLIES
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 1
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE AND SAMPLING
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VFAST FASTCHG_SRC 0 0
RFAST FASTCHG_SRC FASTCHG 1k
VPRE PRECHG_SRC 0 0
RPRE PRECHG_SRC PRECHG 1k
VMODE AMB_MODE 0 {vdd}
VSMP AMB_SAMPLE 0 {vdd}
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* FRONT END FROM ITS LEAF BLOCKS
* JPT_TOP is opened between VIN and the OTA's inverting input (VIN_OTA), so the
* servo and the null path stay closed and see the real VIN.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XCORE AVDD 0 IBP_1U PWRUP PWRUP_N VIN_OTA VCM VOUT JPT_CORE
XVCM AVDD 0 PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN JPT_VCM
XAMB AVDD 0 IBP_1U AMB_MODE AMB_SAMPLE FASTCHG VIN VOUT AMB_HOLD JPT_AMB
XFB VIN VOUT 0 JPT_FB
XWIRES 0 AVDD IBP_1U PWRUP PWRUP_N FASTCHG PRECHG AMB_MODE AMB_SAMPLE VIN VCM VOUT JPT_TOP_WIRES
XPD VIN 0 BENCH_PD
IAMB VIN 0 dc {i_amb}
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* TIAN PROBE
VPROBE VIN VIN_OTA dc 0 ac 1
IPROBE 0 VIN_OTA dc 0 ac 0

* The operating point is the servo's own null, so its residual is printed with
* the gate drive it reached.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gate_drive = v(AVDD) - v(AMB_HOLD)
let null_mv = (v(VOUT) - v(VIN))*1e3
echo "gate_drive_v = $&gate_drive"
echo "null_residual_mv = $&null_mv"
ac dec 40 100 1G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 100 1G
let v_x = ac1.v(VIN)
let v_y = ac1.v(VIN_OTA)
let i_probe = ac2.i(VPROBE)
wrdata loop.txt v_x v_y i_probe
.endc
.end
