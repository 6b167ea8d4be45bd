tb_wake: wake-up from PWRUP with a photocurrent step, sequencer in d_cosim
.include design/jpt_ip.sp
.include design/jpt_seq_cosim.sp
.include benches/lib/parts.sp

.param t_wake=0.2u
.param i_step=4u
.param i_dark=0
.param t_edge=5n

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* PWRUP AND CLK
* t_edge places the first CLK rising edge after PWRUP. 5 ns gives the earliest
* READY. -1 ns puts an edge just before PWRUP, so the first edge that counts
* comes 124 ns after PWRUP and every event of the sequence is 119 ns later.
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VCLK CLK_SRC 0 pulse(0 {vdd} {t_wake+t_edge-125n} 2n 2n 60.5n 125n)
RCLK CLK_SRC CLK 1k

* BENCH SIDE OF THE CHANNEL
* The ADC switch is closed before PWRUP, so the held VOUT empties the sampling
* capacitor, and it opens to sample only after READY (after the run). IBP_1U is
* released with PWRUP.
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)

* DEVICE UNDER TEST
* IPH_MON carries the photocurrent in amperes as volts, for the measurement.
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
VAMB_EN AMB_EN 0 0
XDUT AVDD 0 IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON JPT_IP
XPD VIN 0 BENCH_PD
VIPH IPH_MON 0 pwl(0 {i_dark} {t_wake} {i_dark} {t_wake+2n} {i_dark+i_step})
BIPH VIN 0 I=v(IPH_MON)
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VCM) v(READY) v(PWRUP) v(AVDD) v(XDUT.FASTCHG) v(XDUT.PRECHG) v(VIN) v(IPH_MON) i(VAVDD)
tran 2n 4u 0 5n
let vout = v(VOUT)
let vcm = v(VCM)
let ready = v(READY)
let pwrup = v(PWRUP)
let avdd = v(AVDD)
let fastchg = v(XDUT.FASTCHG)
let prechg = v(XDUT.PRECHG)
let vin = v(VIN)
let iph = v(IPH_MON)
let idd = -i(VAVDD)
wrdata wake.txt vout vcm ready pwrup avdd fastchg prechg vin iph idd
.endc
.end
