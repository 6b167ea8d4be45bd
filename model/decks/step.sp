model_step: wake-up and slew of the core OTA with its input overdriven, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp
.options sparse

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* WAKE-UP AND SLEW, INPUT OVERDRIVEN
* Keep this transient apart from the open-loop and high-limit cores of model_core. With them
* in the same circuit the extracted core's transient did not finish within 20 minutes at tt.
* tb_model reads the output high from 2.5 to 2.95 us, low from 4.5 to 4.95 us, and the two
* edges after 3 and 5 us.
XIBP_STEP VBENCH 0 IBP_STEP GATE_OFF BENCH_IBP
VGATE GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
XCORE_STEP AVDD 0 IBP_STEP PWRUP PWRUP_N_STEP VIN_STEP VCM_STEP VOUT_STEP JPT_CORE
VVCM_STEP VCM_STEP 0 {vdd/4}
VVIN_STEP VIN_STEP 0 pwl(0 {vdd/4-overdrive} 3u {vdd/4-overdrive} 3.002u {vdd/4+overdrive}
+ 5u {vdd/4+overdrive} 5.002u {vdd/4-overdrive})
XFB_STEP REF_STEP VOUT_STEP 0 JPT_FB
VREF_STEP REF_STEP 0 {vdd/4}
XADC_STEP VOUT_STEP 0 VBENCH VBENCH 0 BENCH_ADC
CW_PWRUP_N PWRUP_N_STEP 0 {c_wire_pwrup_n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT_STEP) v(VIN_STEP)
tran 2n 7u 0 2n
let vout = v(VOUT_STEP)
let vin = v(VIN_STEP)
wrdata step.txt vout vin
.endc
.end
