tb_pd: powered-down AVDD current, IBP_1U gated, CLK running, sequencer as kit cells
.include design/jpt_ip.sp
.include build/seq/jpt_seq_cells.sp
.include benches/lib/parts.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* ASLEEP, CLK RUNNING
VPWRUP PWRUP_SRC 0 0
RPWRUP PWRUP_SRC PWRUP 1k
VCLK CLK_SRC 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
RCLK CLK_SRC CLK 1k
VSAMPLE SAMPLE 0 0
VSAMPLE_N SAMPLE_N 0 {vdd}
VOFF GATE_OFF 0 {vdd}

* DEVICE UNDER TEST
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
VAMB_EN AMB_EN 0 0
XDUT AVDD 0 IBP_1U PWRUP CLK AMB_EN VIN VCM VOUT READY LED_ON JPT_IP
XPD VIN 0 BENCH_PD
IPH VIN 0 0
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* The average runs over 16 whole CLK periods after 1 us of settling, so the
* clock input's switching charge is counted with the leakage. The node
* voltages at the end of the run show that nothing is left to leakage alone.
* OUT_SRC and BP_SRC are probed by their names in the extracted core.
.control
set num_threads=1
save i(VAVDD) v(READY) v(VOUT) v(VIN) v(VCM) v(XDUT.XTOP.XVCM.FAST_TOP) v(XDUT.XTOP.XVCM.FAST_MID) v(XDUT.XTOP.XVCM.FAST_BOTTOM) v(XDUT.XTOP.XVCM.PRE_MID) v(XDUT.XTOP.XVCM.REPLICA) v(XDUT.XTOP.XVCM.TIMER) v(XDUT.XTOP.XCORE.xota_out_src) v(XDUT.XTOP.XCORE.xbias_bp_src)
tran 1n 3.02u 0 2n
meas tran iavg avg i(VAVDD) from=1.02u to=3.02u
meas tran ready_max max v(READY) from=1u to=3.02u
meas tran v_vin find v(VIN) at=3.02u
meas tran v_vout find v(VOUT) at=3.02u
meas tran v_vcm find v(VCM) at=3.02u
meas tran v_fast_top find v(XDUT.XTOP.XVCM.FAST_TOP) at=3.02u
meas tran v_fast_mid find v(XDUT.XTOP.XVCM.FAST_MID) at=3.02u
meas tran v_fast_bottom find v(XDUT.XTOP.XVCM.FAST_BOTTOM) at=3.02u
meas tran v_pre_mid find v(XDUT.XTOP.XVCM.PRE_MID) at=3.02u
meas tran v_replica find v(XDUT.XTOP.XVCM.REPLICA) at=3.02u
meas tran v_timer find v(XDUT.XTOP.XVCM.TIMER) at=3.02u
meas tran v_out_src find v(XDUT.XTOP.XCORE.xota_out_src) at=3.02u
meas tran v_bp_src find v(XDUT.XTOP.XCORE.xbias_bp_src) at=3.02u
let idd_off_ua = -iavg*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "ready_max_v = $&ready_max"
echo "vin_v = $&v_vin"
echo "vout_v = $&v_vout"
echo "vcm_v = $&v_vcm"
echo "fast_top_v = $&v_fast_top"
echo "fast_mid_v = $&v_fast_mid"
echo "fast_bottom_v = $&v_fast_bottom"
echo "pre_mid_v = $&v_pre_mid"
echo "replica_v = $&v_replica"
echo "timer_v = $&v_timer"
echo "out_src_v = $&v_out_src"
echo "bp_src_v = $&v_bp_src"
.endc
.end
