tb_loop: phase margin of the transimpedance loop, Tian probe at VOUT
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VFAST FASTCHG_SRC 0 0
RFAST FASTCHG_SRC FASTCHG 1k
VPRE PRECHG_SRC 0 0
RPRE PRECHG_SRC PRECHG 1k
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* FRONT END FROM ITS LEAF BLOCKS
* JPT_TOP is opened between the OTA output (VOUT_AMP) and the rest of VOUT, so
* the probe sees the loop with all of its own loads.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XCORE AVDD 0 IBP_1U PWRUP PWRUP_N VIN VCM VOUT_AMP JPT_CORE
XVCM AVDD 0 PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN JPT_VCM
XFB VIN VOUT 0 JPT_FB
CW_VCM VCM 0 30f
CW_PWRUP_N PWRUP_N 0 20f
XPD VIN 0 BENCH_PD
IPH VIN 0 dc 0
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* TIAN PROBE
VPROBE VOUT_AMP VOUT dc 0 ac 1
IPROBE 0 VOUT dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 100 1G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 100 1G
let v_x = ac1.v(VOUT_AMP)
let v_y = ac1.v(VOUT)
let i_probe = ac2.i(VPROBE)
wrdata loop.txt v_x v_y i_probe
.endc
.end
