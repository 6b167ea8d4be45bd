.subckt JPT_AMB AVDD AVSS IBP_1U AMB_MODE AMB_SAMPLE FASTCHG VIN VOUT HOLD

* MODE LOGIC
XMMODEP MODE_N AMB_MODE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMMODEN MODE_N AMB_MODE AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMSMPP SAMPLE_N AMB_SAMPLE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMSMPN SAMPLE_N AMB_SAMPLE AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* The servo reaches the hold node only after the preset, so SERVO_ON is
* AMB_SAMPLE and not FASTCHG.
XMONP1 SERVO_ON_P SAMPLE_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMONP2 SERVO_ON FASTCHG SERVO_ON_P AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMONN1 SERVO_ON SAMPLE_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMONN2 SERVO_ON FASTCHG AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMOFFP SERVO_OFF SERVO_ON AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMOFFN SERVO_OFF SERVO_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* The null path opens two gate delays after the hold switch, so the hold node
* is frozen before the loop around the TIA changes.
XMNULLP NULL_ON SERVO_OFF AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMNULLN NULL_ON SERVO_OFF AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMNULLBP NULL_OFF NULL_ON AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMNULLBN NULL_OFF NULL_ON AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

XMPRSP1 PRESET_N AMB_MODE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPRSP2 PRESET_N FASTCHG AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPRSN1 PRESET_N AMB_MODE PRESET_M AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPRSN2 PRESET_M FASTCHG AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPRSIP PRESET PRESET_N AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMPRSIN PRESET PRESET_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* BIAS LINE SWITCH
* The mirror gates hang on IBP_1U only in the mode, because their charge slows
* the core's bias at every wake-up with the mode off.
XMIBN BIAS_N AMB_MODE IBP_1U AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMIBP BIAS_N MODE_N IBP_1U AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMIBD BIAS_N MODE_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* BIAS
XMBN BIAS_P BIAS_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4  ; 1 uA, IBP_1U density
XMBP BIAS_P BIAS_P AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2  ; 0.5 uA a unit
XMBPU BIAS_P AMB_MODE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMN2S BIAS_N2 BIAS_P AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMN2D BIAS_N2 BIAS_N2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2  ; 0.5 uA a unit
XMN2O BIAS_N2 MODE_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* Each cascode gate sits 2 uA times 78.7 kOhm beyond a diode, so the sources
* under the cascodes keep about 0.1 V and the servo output spans the hold range.
XMCNS VCN BIAS_P AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XRCN1 VCN VCN_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN2 VCN_1 VCN_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN3 VCN_2 VCN_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN4 VCN_3 VCN_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN5 VCN_4 VCN_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN6 VCN_5 VCN_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN7 VCN_6 VCN_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCN8 VCN_7 VCN_D AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMCND VCN_D VCN_D AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XMCNO VCN MODE_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

XMCPS VCP BIAS_N2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XRCP1 VCP VCP_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP2 VCP_1 VCP_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP3 VCP_2 VCP_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP4 VCP_3 VCP_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP5 VCP_4 VCP_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP6 VCP_5 VCP_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP7 VCP_6 VCP_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRCP8 VCP_7 VCP_D AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMCPD VCP_D VCP_D AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XMCPO VCP AMB_MODE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* SERVO
* Folded cascode from VOUT - VIN to the hold node. The pair is degenerated to
* 25 uS, so the loop crosses below the TIA's poles at 10 uA with 4 pF on the
* hold node, and 4 uA of tail slews that at 1 V/us. The servo's gain is only
* about 370, and its offset at the hold falls with C_H for a given crossover,
* as does every coupling into the held gate, hence the large C_H.
XMTAIL TAIL BIAS_P AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=8 mult=8
XRDA1 TAIL DEG_A1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRDA2 DEG_A1 DEG_A AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRDB1 TAIL DEG_B1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRDB2 DEG_B1 DEG_B AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
* Low-threshold pair, so its tail keeps 0.5 V at VIN = 0.43 V and 1.7 V
XMINA FOLD_A VIN DEG_A AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMINB FOLD_B VOUT DEG_B AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
* Sinks above the tail current, so neither branch starves in slew
XMSKA FOLD_A BIAS_N2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=10 mult=10
XMSKB FOLD_B BIAS_N2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=10 mult=10
XMCNA OUT_A VCN FOLD_A AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6
XMCNB SERVO VCN FOLD_B AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6
XMCPA OUT_A VCP LOAD_A AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6
XMCPB SERVO VCP LOAD_B AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6
XMLPA LOAD_A OUT_A AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6
XMLPB LOAD_B OUT_A AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=6 mult=6

* NULL PATH
* While the servo runs, VOUT reaches VIN through 98 kOhm beside Rf, which
* moves the TIA's poles out by 1.4 times.
XMNLN VIN NULL_ON NULL_MID AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMNLP VIN NULL_OFF NULL_MID AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XRN1 NULL_MID NULL_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN2 NULL_1 NULL_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN3 NULL_2 NULL_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN4 NULL_3 NULL_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN5 NULL_4 NULL_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN6 NULL_5 NULL_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN7 NULL_6 NULL_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN8 NULL_7 NULL_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN9 NULL_8 NULL_9 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRN10 NULL_9 VOUT AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1

* HOLD
XMHN SERVO SERVO_ON HOLD AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMHP SERVO SERVO_OFF HOLD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
* One-unit dummies take back the half of the channel charge that the two-unit
* switch leaves on the hold node.
XMHDN HOLD SERVO_OFF HOLD AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XMHDP HOLD SERVO_ON HOLD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XCH HOLD AVDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20 mult=20  ; 4 pF, kT/C 0.5 nA at the source
XMHOFF HOLD AMB_MODE AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1

* PRESET
* C_H first shares its charge with 2 pF kept at AVSS, which puts the gate
* near 0.67 AVDD at once, and a replica of the source at 2 uA then pulls it to
* the gate drive of the floor current within the fast-charge window.
XMPSN HOLD PRESET SHARE AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMPSP HOLD PRESET_N SHARE AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMPSD SHARE PRESET_N AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XCSHARE SHARE AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
XRREP1 AVDD REPLICA_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRREP2 REPLICA_1 REPLICA_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRREP3 REPLICA_2 REPLICA_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRREP4 REPLICA_3 REPLICA_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRREP5 REPLICA_4 REPLICA_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRREP6 REPLICA_5 REPLICA_T AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMREP REPLICA REPLICA REPLICA_T AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=16 mult=16
XMREPN REPLICA PRESET REPLICA_S AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4
XMREPS REPLICA_S BIAS_N2 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4  ; 2 uA, near the floor
XMRSN SHARE PRESET REPLICA AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2
XMRSP SHARE PRESET_N REPLICA AVDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2

* SOURCE
* Low-threshold units leave room for 59 kOhm of degeneration (0.58 pA/rtHz at
* 85 C) and keep the gate 0.31 V above AVSS at 10 uA and ss_cold. They leak
* with the gate at AVDD, so an NMOS switch opens the drain when the mode is
* off.
XRS1 AVDD SRC_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS2 SRC_1 SRC_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS3 SRC_2 SRC_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS4 SRC_3 SRC_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS5 SRC_4 SRC_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRS6 SRC_5 SRC AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XMSRC SRC_D HOLD SRC AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=16 mult=16
XMSRCS VIN AMB_MODE SRC_D AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=2 mult=2

* FLOOR
* About 2.5 uA always flows through the source in the mode, so its gm never
* falls to zero in the dark and the loop gain varies by less than 1.3 over the
* range. It also keeps the dark gate drive 0.35 V below AVDD at ff_hot, inside
* the servo's range. A resistor sets it, because the flicker noise of a mirror
* sink here came to 7.2 pA/rtHz at 10 kHz, against 0.33 pA/rtHz for 177 kOhm at
* 85 C.
XMFLS VIN AMB_MODE FLOOR_T AVSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1
XRFL1 FLOOR_T FLOOR_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL2 FLOOR_1 FLOOR_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL3 FLOOR_2 FLOOR_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL4 FLOOR_3 FLOOR_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL5 FLOOR_4 FLOOR_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL6 FLOOR_5 FLOOR_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL7 FLOOR_6 FLOOR_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL8 FLOOR_7 FLOOR_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL9 FLOOR_8 FLOOR_9 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL10 FLOOR_9 FLOOR_10 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL11 FLOOR_10 FLOOR_11 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL12 FLOOR_11 FLOOR_12 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL13 FLOOR_12 FLOOR_13 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL14 FLOOR_13 FLOOR_14 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL15 FLOOR_14 FLOOR_15 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL16 FLOOR_15 FLOOR_16 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL17 FLOOR_16 FLOOR_17 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRFL18 FLOOR_17 AVSS AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
.ends JPT_AMB
