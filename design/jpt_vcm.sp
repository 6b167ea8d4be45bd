.subckt JPT_VCM AVDD AVSS PWRUP PWRUP_N FASTCHG VCM VIN

* FASTCHG INVERTER
XMFCP FASTCHG_N FASTCHG AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFCN FASTCHG_N FASTCHG AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* STRING
* Switch units are chosen so that the on-resistance keeps the 9 to 3 ratio of the
* sections, which puts VCM at 0.450 V at tt.
XMSP STRING_TOP PWRUP_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=3 mult=3 $ 3.0 kOhm on, tt
XRS1 STRING_TOP UPPER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS2 UPPER_1 UPPER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS3 UPPER_2 UPPER_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS4 UPPER_3 UPPER_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS5 UPPER_4 UPPER_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS6 UPPER_5 UPPER_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS7 UPPER_6 UPPER_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS8 UPPER_7 UPPER_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS9 UPPER_8 VCM AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS10 VCM LOWER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS11 LOWER_1 LOWER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS12 LOWER_2 STRING_BOTTOM AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMSN STRING_BOTTOM PWRUP AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2 $ 1.05 kOhm on, tt

* FAST DIVIDER
* Eight copies of the string with its switches, so FAST_MID equals the final VCM
* and opening XMFS leaves only its charge injection on C_VCM.
XMFP FAST_TOP FASTCHG_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=24 mult=24
XRFAST1 FAST_TOP FAST_UPPER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST2 FAST_UPPER_1 FAST_UPPER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST3 FAST_UPPER_2 FAST_UPPER_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST4 FAST_UPPER_3 FAST_UPPER_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST5 FAST_UPPER_4 FAST_UPPER_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST6 FAST_UPPER_5 FAST_UPPER_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST7 FAST_UPPER_6 FAST_UPPER_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST8 FAST_UPPER_7 FAST_UPPER_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST9 FAST_UPPER_8 FAST_MID AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST10 FAST_MID FAST_LOWER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST11 FAST_LOWER_1 FAST_LOWER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XRFAST12 FAST_LOWER_2 FAST_BOTTOM AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=8 mult=8
XMFN FAST_BOTTOM FASTCHG AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=16 mult=16

* FAST-CHARGE SWITCH
XMFS VCM FASTCHG FAST_MID AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1 $ one unit, step 0.5 mV at tt

* VIN PRECHARGE
* VIN leaves its power-down clamp at AVSS and is taken to the fast divider, so
* the loop does not have to charge the photodiode through Rf after wake-up.
XMPRE VIN FASTCHG FAST_MID AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* HOLD AND DECOUPLING
XMHOLD VCM PWRUP_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XCVCM VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60 mult=60 $ 10.7 pF with low caps
.ends JPT_VCM
