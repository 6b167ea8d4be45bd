tb_idd: active AVDD current, awake and settled at 4 uA, sequencer as kit cells
.include design/jpt_ip.sp
.include build/seq/jpt_seq_cells.sp
.include benches/lib/parts.sp

.param t_wake=0.2u

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* PWRUP AND CLK
VPWRUP PWRUP_SRC 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
RPWRUP PWRUP_SRC PWRUP 1k
VCLK CLK_SRC 0 pulse(0 {vdd} {t_wake+5n-125n} 2n 2n 60.5n 125n)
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
IPH VIN 0 pwl(0 0 {t_wake} 0 {t_wake+2n} 4u)
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

* The window starts after READY and after the fast-charge timeout, where the
* root clock gate holds every flop still; it spans whole CLK periods.
.control
set num_threads=1
save i(VAVDD) v(READY) v(VOUT)
tran 2n 4u 0 5n
meas tran iavg avg i(VAVDD) from=3u to=4u
meas tran ready_end find v(READY) at=4u
let idd_on_ua = -iavg*1e6
echo "idd_on_ua = $&idd_on_ua"
echo "ready_end_v = $&ready_end"
.endc
.end
