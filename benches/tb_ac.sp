tb_ac: transimpedance and bandwidth of the awake front end
.include design/jpt_top.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VFAST FASTCHG_SRC 0 0
RFAST FASTCHG_SRC FASTCHG 1k
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* DEVICE UNDER TEST
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP FASTCHG VIN VCM VOUT JPT_TOP
XPD VIN 0 BENCH_PD
IPH VIN 0 dc 0 ac 1
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
op
let vcm_op = v(VCM)
let vin_op = v(VIN)
echo "vcm_op_v = $&vcm_op"
echo "vin_op_v = $&vin_op"
ac dec 40 10 100Meg
let zt = abs(v(VOUT))
meas ac zt_1k find zt at=1k
let zt_3db = zt_1k/sqrt(2)
meas ac bw when zt=$&zt_3db fall=1
let zt_1k_kohm = zt_1k/1000
let bw_khz = bw/1000
echo "zt_1k_kohm = $&zt_1k_kohm"
echo "bw_khz = $&bw_khz"
.endc
.end
