model_amb_wake: the whole circuit in the ambient-light mode with i_amb of ambient and an i_led LED step, against the model
.include model_corner.sp
.include design/jpt_ip.sp
.include design/jpt_seq_cosim.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* PWRUP, CLK AND MODE
* tb_model refuses the deck unless these lines and the light are those of
* benches/tb_amb.sp.
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VCLK CLK_SRC 0 pulse(0 {vdd} {t_wake+t_edge-125n} 2n 2n 60.5n 125n)
RCLK CLK_SRC CLK 1k
VAMB_EN AMB_EN 0 {amb_en*vdd}

* BENCH SIDE OF THE CHANNEL
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)

* LIGHT
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON JPT_IP
XPD VIN 0 BENCH_PD
BAMB VIN 0 I={i_amb + ramp*max(time-t_wake, 0)}
BLED VIN 0 I={i_led*0.5*(1 + tanh((v(LED_ON) - 0.5*vdd)/0.05))}
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* The final value is the mean of the last 1 us, as in tb_wake, so the run
* ends 1 us after READY and a little more.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD)
tran 2n 6u 0 5n
let vout = v(VOUT)
let vcm = v(VCM)
let ready = v(READY)
let pwrup = v(PWRUP)
let led_on = v(LED_ON)
let sample = v(XDUT.AMB_SAMPLE)
let avdd = v(AVDD)
wrdata amb_wake.txt vout vcm ready pwrup led_on sample avdd
.endc
.end
