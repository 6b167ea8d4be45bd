* Typed out by design/jpt_vcm_netlist.py. Edit the script, not this file.
.subckt JPT_VCM AVDD AVSS PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN

* FAST-CHARGE TIMEOUT
* A stopped CLK would leave FASTCHG and PRECHG high, and the dividers would
* then draw about 190 uA for good. This RC ends both 1.2 to 2.3 us after PWRUP
* without the clock, later than the counted window at every corner, and PWRUP
* low discharges it.
XMTP TIMER_TOP PWRUP_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XRT1 TIMER_TOP TIMER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT2 TIMER_1 TIMER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT3 TIMER_2 TIMER_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT4 TIMER_3 TIMER_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT5 TIMER_4 TIMER_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT6 TIMER_5 TIMER_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT7 TIMER_6 TIMER_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT8 TIMER_7 TIMER_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT9 TIMER_8 TIMER_9 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT10 TIMER_9 TIMER_10 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT11 TIMER_10 TIMER_11 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT12 TIMER_11 TIMER_12 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT13 TIMER_12 TIMER_13 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT14 TIMER_13 TIMER_14 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT15 TIMER_14 TIMER_15 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT16 TIMER_15 TIMER_16 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT17 TIMER_16 TIMER_17 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT18 TIMER_17 TIMER_18 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT19 TIMER_18 TIMER_19 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT20 TIMER_19 TIMER_20 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT21 TIMER_20 TIMER_21 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT22 TIMER_21 TIMER_22 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT23 TIMER_22 TIMER_23 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT24 TIMER_23 TIMER_24 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT25 TIMER_24 TIMER_25 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT26 TIMER_25 TIMER_26 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT27 TIMER_26 TIMER_27 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT28 TIMER_27 TIMER_28 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT29 TIMER_28 TIMER_29 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT30 TIMER_29 TIMER_30 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT31 TIMER_30 TIMER_31 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT32 TIMER_31 TIMER_32 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT33 TIMER_32 TIMER_33 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT34 TIMER_33 TIMER_34 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT35 TIMER_34 TIMER_35 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT36 TIMER_35 TIMER_36 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT37 TIMER_36 TIMER_37 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT38 TIMER_37 TIMER_38 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT39 TIMER_38 TIMER_39 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRT40 TIMER_39 TIMER AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XCT TIMER AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=40 mult=40  $ 390 kOhm and 8 pF
XMTN TIMER PWRUP_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMEXP LIVE TIMER AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMEXN LIVE TIMER AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* FAST-CHARGE GATING
* As the fast charge ends, the VCM switch opens first, then the divider's head
* with its tie to AVSS, then its foot, so C_VCM never sees the divider being
* shut and the string never rises to AVDD.
XMFGP1 FAST_ON_N FASTCHG AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFGP2 FAST_ON_N LIVE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFGN1 FAST_ON_N FASTCHG FAST_GATE AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFGN2 FAST_GATE LIVE AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIP1 FAST_ON FAST_ON_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIN1 FAST_ON FAST_ON_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIP2 FAST_HEAD_OFF FAST_ON AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIN2 FAST_HEAD_OFF FAST_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIP3 FAST_FOOT_ON FAST_HEAD_OFF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMFIN3 FAST_FOOT_ON FAST_HEAD_OFF AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* PRECHARGE GATING
* The VIN divider ends in the same order.
XMPGP1 PRE_ON_N PRECHG AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPGP2 PRE_ON_N LIVE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPGN1 PRE_ON_N PRECHG PRE_GATE AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPGN2 PRE_GATE LIVE AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIP1 PRE_ON PRE_ON_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIN1 PRE_ON PRE_ON_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIP2 PRE_HEAD_OFF PRE_ON AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIN2 PRE_HEAD_OFF PRE_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIP3 PRE_FOOT_ON PRE_HEAD_OFF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPIN3 PRE_FOOT_ON PRE_HEAD_OFF AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* STRING
* Switch units are chosen so that the on-resistance keeps the 9 to 3 ratio of the
* sections, which puts VCM at 0.450 V at tt.
XMSP STRING_TOP PWRUP_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=3 mult=3  $ 3.0 kOhm on, tt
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
XMSN STRING_BOTTOM PWRUP AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2  $ 1.05 kOhm on, tt

* FAST DIVIDER
* Five copies of the string with its switches, so FAST_MID equals the final VCM
* and opening the VCM switch leaves only its charge injection on C_VCM. Eight
* copies settled VCM sooner but cost 0.05 nJ a reading, four left VCM short at
* ff_hot. The idle divider is tied to AVSS through its head, so no tap floats
* between wake-ups.
XMFP FAST_TOP FAST_HEAD_OFF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=15 mult=15
XRFAST1 FAST_TOP FAST_UPPER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST2 FAST_UPPER_1 FAST_UPPER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST3 FAST_UPPER_2 FAST_UPPER_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST4 FAST_UPPER_3 FAST_UPPER_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST5 FAST_UPPER_4 FAST_UPPER_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST6 FAST_UPPER_5 FAST_UPPER_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST7 FAST_UPPER_6 FAST_UPPER_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST8 FAST_UPPER_7 FAST_UPPER_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST9 FAST_UPPER_8 FAST_MID AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST10 FAST_MID FAST_LOWER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST11 FAST_LOWER_1 FAST_LOWER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XRFAST12 FAST_LOWER_2 FAST_BOTTOM AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=5 mult=5
XMFN FAST_BOTTOM FAST_FOOT_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=10 mult=10
XMFTIE FAST_TOP FAST_HEAD_OFF AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* FAST-CHARGE SWITCH
* A CMOS pair of two units each settles C_VCM within the precharge window, and
* its opposite channel charges keep the step as it opens small.
XMFS VCM FAST_ON FAST_MID AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMFSP VCM FAST_ON_N FAST_MID AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2

* VIN PRECHARGE DIVIDER
* Four copies of the string, on only while PRECHG is high. VIN has a divider of
* its own because charging the 15 pF photodiode from FAST_MID held VCM back by
* tens of mV at the hand-over.
XMPP PRE_TOP PRE_HEAD_OFF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=12 mult=12
XRPRE1 PRE_TOP PRE_UPPER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE2 PRE_UPPER_1 PRE_UPPER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE3 PRE_UPPER_2 PRE_UPPER_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE4 PRE_UPPER_3 PRE_UPPER_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE5 PRE_UPPER_4 PRE_UPPER_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE6 PRE_UPPER_5 PRE_UPPER_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE7 PRE_UPPER_6 PRE_UPPER_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE8 PRE_UPPER_7 PRE_UPPER_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE9 PRE_UPPER_8 PRE_MID AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE10 PRE_MID PRE_LOWER_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE11 PRE_LOWER_1 PRE_LOWER_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XRPRE12 PRE_LOWER_2 PRE_BOTTOM AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=4 mult=4
XMPN PRE_BOTTOM PRE_FOOT_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=8 mult=8
XMPTIE PRE_TOP PRE_HEAD_OFF AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* VIN PRECHARGE
* Two units take VIN most of the way from its power-down level to PRE_MID in the
* window (0.33 of 0.42 V at ss_cold when PRECHG falls 0.256 us after PWRUP) and
* leave VIN soft enough that an OTA already awake steers most of the photocurrent
* into Rf. Four units pinned VIN harder and left VOUT further from its final
* value at the release.
XMPRE VIN PRE_ON PRE_MID AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2

* BIAS KICK
* IBP_1U alone needs about 0.15 us to charge its mirror gates from AVSS. While
* PRECHG is high a replica of the reference diode, 38 units at the same 0.25 uA
* a unit, holds IBP_1U at its final voltage, so opening the kick switch leaves
* the bias where it is. The OTA then comes up 0.24 (ff_hot) to 0.38 us (ss_cold)
* after PWRUP, against 0.45 us at ss_cold without the kick, so at the slow
* corners it still wakes just after the earliest release.
XRR1 PRE_TOP REPLICA_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR2 REPLICA_1 REPLICA_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR3 REPLICA_2 REPLICA_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR4 REPLICA_3 REPLICA_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR5 REPLICA_4 REPLICA_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR6 REPLICA_5 REPLICA_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR7 REPLICA_6 REPLICA_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR8 REPLICA_7 REPLICA_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR9 REPLICA_8 REPLICA_9 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR10 REPLICA_9 REPLICA_10 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR11 REPLICA_10 REPLICA_11 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRR12 REPLICA_11 REPLICA AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMRD REPLICA REPLICA AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=38 mult=38  $ 10 uA from PRE_TOP through 118 kOhm, tt
XMKICK IBP_1U PRE_ON REPLICA AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2

* HOLD AND DECOUPLING
XMHOLD VCM PWRUP_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XCVCM VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60 mult=60  $ 10.7 pF with low caps
.ends JPT_VCM
