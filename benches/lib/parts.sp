* BIAS CURRENT SOURCE
* A kit PMOS mirror on the bench supply VBENCH, so that AVDD carries the IP
* alone. GATE_OFF high opens the series switch and gates IBP_1U.
.subckt BENCH_IBP VBENCH AVSS IBP_1U GATE_OFF
IREF REF AVSS 1u
XMREF REF REF VBENCH VBENCH sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMOUT MID REF VBENCH VBENCH sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMGATE IBP_1U GATE_OFF MID VBENCH sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
CW_IBP IBP_1U AVSS 50f
.ends BENCH_IBP

* PHOTODIODE
* Junction capacitance and shunt of the bench diode; the photocurrent source
* is placed by each deck from VIN to AVSS.
.subckt BENCH_PD VIN AVSS
CPD VIN AVSS 15p
RSH VIN AVSS 100Meg
.ends BENCH_PD

* ADC SAMPLING LOAD
* Kit CMOS switch and 2 pF of MIM (10 units). SAMPLE high closes the switch.
.subckt BENCH_ADC VOUT AVSS VBENCH SAMPLE SAMPLE_N
XMN VOUT SAMPLE HOLD AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XMP VOUT SAMPLE_N HOLD VBENCH sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XCS HOLD AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
.ends BENCH_ADC
