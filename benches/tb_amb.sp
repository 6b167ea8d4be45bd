tb_amb: ambient-light mode, readings against the same deck with the mode off
.include design/jpt_ip.sp
.include design/jpt_seq_cosim.sp
.include benches/lib/parts.sp

.param t_wake=0.2u
.param t_edge=5n
.param amb_en=1
.param i_amb=0
.param ramp=0
.param i_led=4u

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* PWRUP, CLK AND MODE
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
* The ambient is on from the start and may ramp from PWRUP (ramp in A/s). The
* LED adds i_led once LED_ON is asserted, with a 10 ns edge.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON JPT_IP
XPD VIN 0 BENCH_PD
BAMB VIN 0 I={i_amb + ramp*max(time-t_wake, 0)}
BLED VIN 0 I={i_led*0.5*(1 + tanh((v(LED_ON) - 0.5*vdd)/0.05))}
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* Every run writes one file. The first is the mode off without ambient, whose
* settled VOUT - VCM is I_LED Zt. The levels follow with the mode on, then a
* ramp of 5 nA/us from 4 uA, then 8 uA with the late clock phase, then 12 uA,
* above the range.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)

alterparam amb_en=0
alterparam i_amb=0
reset
tran 2n 4u 0 5n
wrdata amb_reference.txt v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)
destroy all

alterparam amb_en=1
foreach level 0 0.25u 1u 4u 8u
  alterparam i_amb=$level
  reset
  tran 2n 5.6u 0 5n
  wrdata amb_{$level}.txt v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)
  destroy all
end

alterparam i_amb=4u
alterparam ramp=5e-3
reset
tran 2n 5.6u 0 5n
wrdata amb_ramp.txt v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)
destroy all

alterparam ramp=0
alterparam i_amb=8u
alterparam t_edge=-1n
reset
tran 2n 5.6u 0 5n
wrdata amb_late.txt v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)
destroy all

alterparam t_edge=5n
alterparam i_amb=12u
reset
tran 2n 5.6u 0 5n
wrdata amb_over.txt v(VOUT) v(VCM) v(READY) v(PWRUP) v(LED_ON) v(XDUT.AMB_SAMPLE) v(AVDD) i(VAVDD)
.endc
.end
