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
XDUT AVDD 0 IBP_1U PWRUP CLK VIN VCM VOUT READY JPT_IP
XPD VIN 0 BENCH_PD
IPH VIN 0 0
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* The average runs over 16 whole CLK periods after 1 us of settling, so the
* clock input's switching charge is counted with the leakage.
.control
set num_threads=1
save i(VAVDD) v(READY) v(VOUT)
tran 1n 3.02u 0 2n
meas tran iavg avg i(VAVDD) from=1.02u to=3.02u
meas tran ready_max max v(READY) from=1u to=3.02u
let idd_off_ua = -iavg*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "ready_max_v = $&ready_max"
.endc
.end
