tb_core: open-loop gain and unity-gain frequency of the core OTA with its 2 pF load
.include design/jpt_core.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
VCM_SRC VCM_SRC 0 {vdd/4}
RCM VCM_SRC VCM 22.5k
CCM VCM 0 10p

* CONTROL, AWAKE
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* DEVICE UNDER TEST
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP PWRUP_N VIN VCM VOUT JPT_CORE
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CPWRUP_N PWRUP_N 0 20f

* The loop is closed for DC only (pole near 1e-10 Hz), so the operating point
* sits at VOUT = VIN and the sweep sees the open-loop gain.
RSERVO VOUT VIN 1G
CSERVO VIN DRIVE 1
VDRIVE DRIVE 0 dc 0 ac 1

.control
set num_threads=1
op
let vout_op = v(VOUT)
echo "vout_op_v = $&vout_op"
ac dec 40 1 1G
let gain = abs(v(VOUT)/v(VIN))
meas ac gain_10 find gain at=10
meas ac ugf when gain=1 fall=1
let a0_db = 20*log10(gain_10)
let gbw_mhz = ugf/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
