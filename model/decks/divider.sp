model_divider: string, noise and charge dividers of the common-mode reference, for the model parameters
.include model_corner.sp
.include benches/lib/parts.sp

* SUPPLIES AND CONTROLS
* VIN_HELD stands for VIN where the loop holds it.
VAVDD AVDD 0 {vdd}
VQUIET AVDD_QUIET 0 dc {vdd} ac 1
VBENCH VBENCH 0 {vdd}
VPWRUP_ON PWRUP_ON 0 {vdd}
VOFF OFF 0 0
VVIN_HELD VIN_HELD 0 {vdd/4}
VPWRUP PWRUP 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {vdd})
XMINV PWRUP_N PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINVN PWRUP_N PWRUP 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINV_ON PWRUP_N_ON PWRUP_ON AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINVN_ON PWRUP_N_ON PWRUP_ON 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* AWAKE, FOR NOISE
XMINV_QUIET PWRUP_N_QUIET PWRUP_ON AVDD_QUIET AVDD_QUIET sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINVN_QUIET PWRUP_N_QUIET PWRUP_ON 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XIBP_QUIET VBENCH 0 IBP_QUIET OFF BENCH_IBP
XVCM_QUIET AVDD_QUIET 0 PWRUP_ON PWRUP_N_QUIET OFF OFF IBP_QUIET VCM_QUIET VIN_HELD JPT_VCM
CLOAD_QUIET VCM_QUIET 0 1p

* AWAKE, FOR THE STRING
XIBP_STRING VBENCH 0 IBP_STRING OFF BENCH_IBP
XVCM_STRING AVDD 0 PWRUP_ON PWRUP_N_ON OFF OFF IBP_STRING VCM_STRING VIN_HELD JPT_VCM
ISTRING 0 VCM_STRING dc 0 ac 1
CW_VCM_STRING VCM_STRING 0 {c_wire_vcm}
CLOAD_STRING VCM_STRING 0 1p

* WINDOWS
* Both dividers switch off at the timeout in a steady state, so they are measured in a
* transient, with PRECHG and FASTCHG high from PWRUP on. One copy is open and the other
* gives up load_current at VCM and at VIN from PWRUP on. tb_model averages both from 0.5
* to 0.7 us after PWRUP, so the run ends 0.1 us later.
XIBP_OPEN VBENCH 0 IBP_OPEN OFF BENCH_IBP
XVCM_OPEN AVDD 0 PWRUP PWRUP_N PWRUP PWRUP IBP_OPEN VCM_OPEN VIN_OPEN JPT_VCM
RLEAK_OPEN VIN_OPEN 0 1G
XIBP_LOAD VBENCH 0 IBP_LOAD OFF BENCH_IBP
XVCM_LOAD AVDD 0 PWRUP PWRUP_N PWRUP PWRUP IBP_LOAD VCM_LOAD VIN_LOAD JPT_VCM
RLEAK_LOAD VIN_LOAD 0 1G
ILOAD_VCM VCM_LOAD 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {load_current})
ILOAD_VIN VIN_LOAD 0 pwl(0 0 {t_wake} 0 {t_wake+2n} {load_current})
CW_VCM_OPEN VCM_OPEN 0 {c_wire_vcm}
CW_VCM_LOAD VCM_LOAD 0 {c_wire_vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(VCM_STRING)
print vcm_v
ac dec 1 10 100k
let z_string = v(VCM_STRING)
wrdata string.txt z_string
noise v(VCM_QUIET) VQUIET dec 10 1k 100k
setplot noise1
let vcm_noise = onoise_spectrum
wrdata vcm_noise.txt vcm_noise
save v(VCM_OPEN) v(VIN_OPEN) v(VCM_LOAD) v(VIN_LOAD)
tran 1n 1u 0 2n
let vcm_open = v(VCM_OPEN)
let vin_open = v(VIN_OPEN)
let vcm_load = v(VCM_LOAD)
let vin_load = v(VIN_LOAD)
wrdata window.txt vcm_open vin_open vcm_load vin_load
.endc
.end
