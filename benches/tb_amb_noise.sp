tb_amb_noise: input-referred noise of the awake front end with 8 uA of ambient held
.include design/jpt_top.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE, SAMPLING FIRST
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VMODE AMB_MODE 0 {vdd}
VSMP AMB_SAMPLE 0 {vdd}
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* DEVICE UNDER TEST
* The held gate is a node on C_H that nothing drives during the reading, so
* VHOLD takes its place, noiseless. The first operating point lets the servo
* null the 8 uA through a 1 TOhm link, as it does before the hold, and VHOLD
* then takes that gate drive with the link closed and AMB_SAMPLE low.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP 0 0 AMB_MODE AMB_SAMPLE VIN VCM VOUT JPT_TOP
VHOLD AVDD HOLD_FORCE 0
RHOLD HOLD_FORCE XDUT.AMB_HOLD 1T
XPD VIN 0 BENCH_PD
IPH VIN 0 dc 8u ac 1
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
op
let gate_drive = v(AVDD) - v(XDUT.AMB_HOLD)
let sampled_mv = (v(VOUT) - v(VCM))*1e3
echo "gate_drive_v = $&gate_drive"
echo "sampled_offset_mv = $&sampled_mv"
alter VHOLD dc = $&gate_drive
alter RHOLD = 1m
alter VSMP dc = 0
op
let held_mv = (v(VOUT) - v(VCM))*1e3
echo "held_offset_mv = $&held_mv"

noise v(VOUT) IPH lin 1 10k 10k
let in_amb_10k_pa = inoise_spectrum*1e12
echo "in_amb_10k_pa = $&in_amb_10k_pa"
.endc
.end
