tb_stopclk: PWRUP high with CLK held at one level, sequencer in d_cosim
.include design/jpt_ip.sp
.include design/jpt_seq_cosim.sp
.include benches/lib/parts.sp

.param t_wake=0.2u
.param clk_level=0

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* PWRUP AND A STOPPED CLK
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VCLK CLK_SRC 0 {clk_level*vdd}
RCLK CLK_SRC CLK 1k

* BENCH SIDE OF THE CHANNEL
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+2n} 0)

* DEVICE UNDER TEST
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
VAMB_EN AMB_EN 0 0
XDUT AVDD 0 IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON JPT_IP
XPD VIN 0 BENCH_PD
IPH VIN 0 4u
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* The timeout ends the fast charge 1.4 to 2.3 us after PWRUP, so the current
* is averaged over the last 0.5 us of the run.
.control
set num_threads=1
save i(VAVDD) v(READY) v(XDUT.FASTCHG) v(XDUT.XTOP.XVCM.FAST_ON)
tran 2n 3.5u 0 5n
meas tran iavg avg i(VAVDD) from=3u to=3.5u
meas tran ready_max max v(READY) from=0 to=3.5u
meas tran fastchg_end find v(XDUT.FASTCHG) at=3.5u
meas tran t_end when v(XDUT.XTOP.XVCM.FAST_ON)=0.9 fall=1
let idd_stop_ua = -iavg*1e6
let timeout_us = (t_end - 0.2u)*1e6
echo "idd_stop_ua = $&idd_stop_ua"
echo "ready_max_v = $&ready_max"
echo "fastchg_end_v = $&fastchg_end"
echo "timeout_us = $&timeout_us"
.endc
.end
