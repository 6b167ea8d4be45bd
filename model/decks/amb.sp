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

* SWEEPS
* The sweeps are slow ramps in a transient, because with the signoff's
* ngbehavior=hsa every point of a .dc sweep of this deck needed gmin stepping
* and a 31-point sweep took 2 minutes. The ramps run over 100 us, so the
* charge currents that they cause are under 1 nA.
VRAMP_HOLD RAMP_HOLD 0 pwl(0 1.9 10u 1.9 110u 0.2)
VRAMP_DIFF RAMP_DIFF 0 pwl(0 -0.3 10u -0.3 110u 0.3)

* SOURCE AND FLOOR
* AMB_SAMPLE and FASTCHG are low, so the hold switch, the preset and the null
* path are open and HOLD is the source's gate alone.
XAMB_SRC AVDD 0 IBP_1U ON OFF OFF VIN_SRC VOUT_SRC HOLD_SRC JPT_AMB
VVIN_SRC VIN_SRC 0 {vdd/4}
VVOUT_SRC VOUT_SRC 0 {vdd/4}
EHOLD_SRC HOLD_SRC 0 RAMP_HOLD 0 1

* HOLD NODE AND VIN
* Each small-signal drive has a copy of its own, so the two do not add.
XAMB_CAP AVDD 0 IBP_1U ON OFF OFF VIN_CAP VOUT_CAP HOLD_CAP JPT_AMB
VVIN_CAP VIN_CAP 0 {vdd/4}
VVOUT_CAP VOUT_CAP 0 {vdd/4}
VHOLD_CAP HOLD_CAP 0 dc {vdd} ac 1
XAMB_VIN AVDD 0 IBP_1U ON OFF OFF VIN_VIN VOUT_VIN HOLD_VIN JPT_AMB
VVIN_VIN VIN_VIN 0 dc {vdd/4} ac 1
VVOUT_VIN VOUT_VIN 0 {vdd/4}
VHOLD_VIN HOLD_VIN 0 {vdd}

* SERVO
* The servo runs and its hold switch is closed, so VHOLD_SERVO takes the
* servo's output current and VNULL the null path's.
XAMB_SERVO AVDD 0 IBP_1U ON ON OFF VIN_SERVO VOUT_SERVO HOLD_SERVO JPT_AMB
VVIN_SERVO VIN_SERVO 0 {vdd/4}
EDIFF VOUT_DRIVE VIN_SERVO RAMP_DIFF 0 1
VNULL VOUT_DRIVE VOUT_SERVO 0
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
save v(HOLD_SRC) i(VVIN_SRC)
tran 0.5u 110u 0 0.5u
let hold = v(HOLD_SRC)
let port = i(VVIN_SRC)
wrdata amb_source.txt hold port
meas tran hold_null_v find v(HOLD_SRC) when i(VVIN_SRC)=$&port_null
alter VHOLD_CAP dc = hold_null_v
alter VHOLD_VIN dc = hold_null_v
alter VHOLD_SERVO dc = hold_null_v
save v(VOUT_SERVO) v(VIN_SERVO) i(VHOLD_SERVO) i(VNULL)
tran 0.5u 110u 0 0.5u
let diff = v(VOUT_SERVO) - v(VIN_SERVO)
let pull = -i(VHOLD_SERVO)
let null = i(VNULL)
wrdata amb_servo.txt diff pull null
save all
ac lin 1 100k 100k
let c_hold_farad = imag(i(VHOLD_CAP))/(2*pi*100e3)
let c_vin_farad = imag(i(VVIN_VIN))/(2*pi*100e3)
print c_hold_farad c_vin_farad
.endc
.end
