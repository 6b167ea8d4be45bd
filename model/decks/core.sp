model_core: open loop, noise and high limit of the core OTA, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp
.options sparse

* SUPPLIES
VAVDD AVDD 0 {vdd}
VBENCH VBENCH 0 {vdd}

* OPEN LOOP
* The inductor closes the loop at DC only, so the .op sits in the linear range and the
* input sees the drive alone above a fraction of a hertz.
XIBP_OPEN VBENCH 0 IBP_OPEN 0 BENCH_IBP
XCORE_OPEN AVDD 0 IBP_OPEN AVDD PWRUP_N_OPEN VIN_OPEN VCM_OPEN VOUT_OPEN JPT_CORE
VVCM_OPEN VCM_OPEN 0 {vdd/4}
VDRIVE DRIVE 0 dc 0 ac 1
CDRIVE DRIVE VIN_OPEN 1
LLOOP VOUT_OPEN VIN_OPEN 1G
XFB_OPEN REF_OPEN VOUT_OPEN 0 JPT_FB
VREF_OPEN REF_OPEN 0 {vdd/4}
XADC_OPEN VOUT_OPEN 0 VBENCH VBENCH 0 BENCH_ADC

* HIGH LIMIT
XIBP_HIGH VBENCH 0 IBP_HIGH 0 BENCH_IBP
XCORE_HIGH AVDD 0 IBP_HIGH AVDD PWRUP_N_HIGH VIN_HIGH VCM_HIGH VOUT_HIGH JPT_CORE
VVCM_HIGH VCM_HIGH 0 {vdd/4}
VVIN_HIGH VIN_HIGH 0 {vdd/4-overdrive}
XFB_HIGH REF_HIGH VOUT_HIGH 0 JPT_FB
VREF_HIGH REF_HIGH 0 {vdd/4}
XADC_HIGH VOUT_HIGH 0 VBENCH VBENCH 0 BENCH_ADC

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_high_v = v(VOUT_HIGH)
print vout_high_v
ac dec 20 1 1G
let gain = -v(VOUT_OPEN)/v(VIN_OPEN)
let drive = i(VDRIVE)
wrdata open.txt gain drive
noise v(VOUT_OPEN) VDRIVE dec 20 100 1Meg
setplot noise1
let en = inoise_spectrum
wrdata ota_noise.txt en
.endc
.end
