model_passive: feedback network and ADC sampling load, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp

* FEEDBACK NETWORK
VIN VIN 0 {vdd/4}
VOUT VOUT 0 dc {vdd/4+0.5} ac 1
XFB VIN VOUT 0 JPT_FB

* ADC LOAD
* The switch is driven as tb_wake drives it and VOUT is at AVSS, as before PWRUP. A closed
* switch empties the sampling capacitor, and an open one leaves it at a level that only
* leakage sets, which then shares its charge with VOUT at PWRUP. tb_model refuses the deck
* if these two sources differ from those of benches/tb_wake.sp.
VBENCH VBENCH 0 {vdd}
VSAMPLE SAMPLE 0 {vdd}
VSAMPLE_N SAMPLE_N 0 0
XADC_BENCH 0 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
VHOLD DRIVE 0 dc 0 ac 1
XADC_CLOSED DRIVE 0 VBENCH VBENCH 0 BENCH_ADC

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rf_ohm = 0.5/abs(i(VIN))
let v_hold_v = v(xadc_bench.hold)
print rf_ohm v_hold_v
ac lin 1 100k 100k
let cf_farad = abs(imag(i(VIN)))/(2*pi*100e3)
let c_hold_farad = abs(imag(i(VHOLD)))/(2*pi*100e3)
print cf_farad c_hold_farad
.endc
.end
