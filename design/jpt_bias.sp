.subckt JPT_BIAS AVDD AVSS IBP_1U PWRUP PWRUP_N VBP VBPC

* POWER-DOWN INVERTER
XMINVP PWRUP_N PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMINVN PWRUP_N PWRUP AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* REFERENCE DIODE
XMNREF IBP_1U IBP_1U AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4  ; 0.25 uA a unit, gm/ID 21, nfet tt

* VBP BRANCH
XMNBP VBP IBP_1U AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=20 mult=20  ; 5 uA slews the VBP gates in 0.3 us, ss_hot
XMPBP BP_SRC VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=10 mult=10  ; 0.5 uA a unit, same density as the OTA sources
XMPBPC VBP VBPC BP_SRC AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=10 mult=10

* VBPC BRANCH
XMNBPC VBPC IBP_1U AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=16 mult=16  ; 4 uA
XMPBPCD VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1  ; 8 times the source density, VSG 1.18 V, pfet tt

* POWER-DOWN CLAMPS
XMSBN IBP_1U PWRUP_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMSBP VBP PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMSBPC VBPC PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMSBPS BP_SRC PWRUP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1  ; XMPBP and XMPBPC are both off asleep

.ends JPT_BIAS
