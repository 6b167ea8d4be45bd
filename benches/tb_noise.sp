tb_noise: input-referred current noise of the awake front end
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

* The noise is referred to IPH, so inoise_spectrum is in A/rtHz. The 100 MOhm
* shunt of the bench diode is part of the source and adds 0.013 pA/rtHz.
.control
set num_threads=1
op
noise v(VOUT) IPH lin 1 10k 10k
setplot noise1
let in_10k = inoise_spectrum
let out_10k = onoise_spectrum
let f_noise_hz = frequency
echo "f_noise_hz = $&f_noise_hz"
let in_10k_pa = in_10k*1e12
let out_10k_nv = out_10k*1e9
echo "in_10k_pa = $&in_10k_pa"
echo "out_10k_nv = $&out_10k_nv"
.endc
.end
