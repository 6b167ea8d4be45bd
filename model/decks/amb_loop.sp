model_amb_loop: ambient null and hold on the sequencer's windows, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp

* SUPPLIES AND CONTROLS
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VGATE GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)
VFASTCHG FASTCHG_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_wake+2n+t_fastchg} {vdd} {t_wake+4n+t_fastchg} 0)
RFASTCHG FASTCHG_SRC FASTCHG 1k
VSAMPLE SAMPLE_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_wake+2n+t_sample} {vdd} {t_wake+4n+t_sample} 0)
RSAMPLE SAMPLE_SRC AMB_SAMPLE 1k

* NULL AND HOLD
* An ideal TIA stands in for the front end: VIN is held at VCM and VOUT is
* VCM plus 100 kOhm times the current that VIN needs. The light is i_amb
* from the start and i_led more at LED_ON, so the hold node shows the switch
* charge and the feedthrough of the servo's swing up to READY. The core is
* there for the bias diode on IBP_1U.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XCORE AVDD 0 IBP_1U PWRUP PWRUP_N VCM VCM VOUT_CORE JPT_CORE
XAMB AVDD 0 IBP_1U PWRUP AMB_SAMPLE FASTCHG VIN_PORT VOUT HOLD JPT_AMB
CW_PWRUP_N PWRUP_N 0 {c_wire_pwrup_n}
VVCM VCM 0 {vdd/4}
VVIN VIN 0 {vdd/4}
VPORT VIN VIN_PORT 0
ILIGHT VIN 0 pwl(0 {i_amb} {t_wake+1n+t_led} {i_amb} {t_wake+3n+t_led} {i_amb+i_led})
BOUT VOUT 0 V={vdd/4} - 100k*i(VVIN)
.csparam t_stop_amb={t_wake+t_ready_amb+20n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(HOLD) v(AMB_SAMPLE) v(FASTCHG) i(VPORT) v(VOUT)
tran 1n $&t_stop_amb 0 1n
let hold = v(HOLD)
let sample = v(AMB_SAMPLE)
let fast = v(FASTCHG)
let port = i(VPORT)
let vout = v(VOUT)
wrdata amb_loop.txt hold sample fast port vout
.endc
.end
