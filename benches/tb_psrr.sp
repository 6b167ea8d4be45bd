tb_psrr: supply rejection of the awake front end, ripple on AVDD
.include design/jpt_top.sp
.include benches/lib/parts.sp

* SUPPLIES
* AVDD comes from an on-chip regulator. 10 Ohm stands for its output resistance
* and the rail to the channel, and drops under 1 mV at the active current.
VAVDD AVDD_SUPPLY 0 dc {vdd} ac 1
RAVDD AVDD_SUPPLY AVDD 10
VBENCH VBENCH 0 {vdd}

* CONTROL, AWAKE
VPWRUP PWRUP_SRC 0 {vdd}
RPWRUP PWRUP_SRC PWRUP 1k
VFAST FASTCHG_SRC 0 0
RFAST FASTCHG_SRC FASTCHG 1k
VPRE PRECHG_SRC 0 0
RPRE PRECHG_SRC PRECHG 1k
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
VOFF GATE_OFF 0 0

* DEVICE UNDER TEST
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XDUT AVDD 0 IBP_1U PWRUP FASTCHG PRECHG 0 0 VIN VCM VOUT JPT_TOP
XPD VIN 0 BENCH_PD
IPH VIN 0 0
XADC VOUT 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
CVCM_LOAD VCM 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(AVDD) v(VOUT) v(VCM)
op
ac dec 20 100 10Meg

* REJECTION IN DB
* Printed as 20 log |vAVDD / v|, so a larger figure is a better rejection.
let psrr_db = -db((v(VOUT) - v(VCM)) / v(AVDD))
let psrr_vout_db = -db(v(VOUT) / v(AVDD))
let psrr_vcm_db = -db(v(VCM) / v(AVDD))
wrdata psrr.txt psrr_db psrr_vout_db psrr_vcm_db

* MEASURES
* A measure that finds nothing leaves its vector as it was, so each starts at a
* value that no rejection can take and is checked after.
let rejection_1k = -1e9
let rejection_10k = -1e9
let rejection_100k = -1e9
let rejection_1meg = -1e9
let rejection_vout_100k = -1e9
meas ac rejection_1k find psrr_db at=1k
meas ac rejection_10k find psrr_db at=10k
meas ac rejection_100k find psrr_db at=100k
meas ac rejection_1meg find psrr_db at=1Meg
meas ac rejection_vout_100k find psrr_vout_db at=100k
let missing = (rejection_1k lt -1e8) + (rejection_10k lt -1e8) + (rejection_100k lt -1e8) + (rejection_1meg lt -1e8) + (rejection_vout_100k lt -1e8)
if missing gt 0
  echo "error: $&missing measures of tb_psrr found nothing"
  quit 1
end

echo "psrr_1k_db = $&rejection_1k"
echo "psrr_10k_db = $&rejection_10k"
echo "psrr_100k_db = $&rejection_100k"
echo "psrr_1meg_db = $&rejection_1meg"
echo "psrr_vout_100k_db = $&rejection_vout_100k"
.endc
.end
