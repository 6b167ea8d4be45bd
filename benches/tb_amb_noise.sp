tb_amb_noise: input-referred noise of the awake front end with 8 uA of ambient held
.include design/jpt_top.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE, HOLDING
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VMODE AMB_MODE 0 {vdd}
VSMP AMB_SAMPLE 0 0
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* DEVICE UNDER TEST
* The held gate is a node on C_H with nothing driving it, so VHOLD takes its
* place here: noiseless, and at the gate drive that nulls the 8 uA.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP 0 0 AMB_MODE AMB_SAMPLE VIN VCM VOUT JPT_TOP
VHOLD AVDD XDUT.AMB_HOLD 1.2
XPD VIN 0 BENCH_PD
IPH VIN 0 dc 8u ac 1
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
dc VHOLD 0.7 1.6 2m
let offset = v(VOUT) - v(VCM)
let v_null = 0
meas dc v_null when offset=0
if v_null = 0
  echo "tb_amb_noise: no gate drive nulls 8 uA"
  quit 1
end
echo "vhold_null_v = $&v_null"
alter VHOLD dc = $&v_null
op
let null_mv = (v(VOUT) - v(VCM))*1e3

echo "null_residual_mv = $&null_mv"

noise v(VOUT) IPH lin 1 10k 10k
setplot noise1
let in_amb_10k_pa = inoise_spectrum*1e12
echo "in_amb_10k_pa = $&in_amb_10k_pa"
.endc
.end
