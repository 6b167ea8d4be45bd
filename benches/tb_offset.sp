tb_offset: output offset at zero input, one mismatch sample a run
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
IPH VIN 0 0
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
op
let vos_mv = (v(VOUT)-v(VCM))*1000
let vcm_v = v(VCM)
echo "vos_mv = $&vos_mv"
echo "vcm_v = $&vcm_v"
.endc
.end
