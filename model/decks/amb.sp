model_amb: servo, source, floor, null path and hold of the ambient-light block, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
VON ON 0 {vdd}
VOFF OFF 0 0

* BIAS
* IBP_1U needs the core's bias diode, which the static copies below share.
XIBP VBENCH 0 IBP_1U OFF BENCH_IBP
XCORE AVDD 0 IBP_1U ON PWRUP_N VIN_CORE VCM_CORE VOUT_CORE JPT_CORE
VVCM_CORE VCM_CORE 0 {vdd/4}
VVIN_CORE VIN_CORE 0 {vdd/4}

* SOURCE AND FLOOR
* AMB_SAMPLE and FASTCHG are low, so the hold switch, the preset and the null
* path are open and HOLD is the source's gate alone. tb_model sweeps it.
XAMB_SRC AVDD 0 IBP_1U ON OFF OFF VIN_SRC VOUT_SRC HOLD_SRC JPT_AMB
VVIN_SRC VIN_SRC 0 dc {vdd/4} ac 1
VVOUT_SRC VOUT_SRC 0 {vdd/4}
VHOLD_SRC HOLD_SRC 0 {vdd}

* HOLD NODE
XAMB_CAP AVDD 0 IBP_1U ON OFF OFF VIN_CAP VOUT_CAP HOLD_CAP JPT_AMB
VVIN_CAP VIN_CAP 0 {vdd/4}
VVOUT_CAP VOUT_CAP 0 {vdd/4}
VHOLD_CAP HOLD_CAP 0 dc {vdd} ac 1

* SERVO
* The servo runs and its hold switch is closed, so VHOLD_SERVO takes the
* servo's output current and VDIFF the null path's.
XAMB_SERVO AVDD 0 IBP_1U ON ON OFF VIN_SERVO VOUT_SERVO HOLD_SERVO JPT_AMB
VVIN_SERVO VIN_SERVO 0 {vdd/4}
VDIFF VOUT_SERVO VIN_SERVO 0
VHOLD_SERVO HOLD_SERVO 0 {vdd}

* The servo and the hold node are measured with HOLD where the source gives
* the floor and i_amb, which is where the null leaves it.
.csparam port_null={i_amb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let floor_a = i(VVIN_CAP)
print floor_a
dc VHOLD_SRC 0.2 1.9 2m
let hold = v(HOLD_SRC)
let port = i(VVIN_SRC)
wrdata amb_source.txt hold port
meas dc hold_null_v find v(HOLD_SRC) when i(VVIN_SRC)=$&port_null
alter VHOLD_SRC dc = hold_null_v
alter VHOLD_CAP dc = hold_null_v
alter VHOLD_SERVO dc = hold_null_v
dc VDIFF -300m 300m 1m
let diff = v(VOUT_SERVO) - v(VIN_SERVO)
let servo = i(VHOLD_SERVO)
let null = i(VDIFF)
wrdata amb_servo.txt diff servo null
ac lin 1 100k 100k
let c_hold_farad = imag(i(VHOLD_CAP))/(2*pi*100e3)
let g_vin_siemens = real(i(VVIN_SRC))
let c_vin_farad = imag(i(VVIN_SRC))/(2*pi*100e3)
print c_hold_farad g_vin_siemens c_vin_farad
.endc
.end
