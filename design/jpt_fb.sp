.subckt JPT_FB VIN VOUT AVSS

* RF STRING
* Ten units give 98.4 kOhm at tt, which sits between 82.2 kOhm (ss, low passives,
* 0 C) and 116.5 kOhm (ff, high passives, 85 C) with about 3 % to each zt_1k limit.
XRF1 VIN RF_1 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF2 RF_1 RF_2 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF3 RF_2 RF_3 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF4 RF_3 RF_4 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF5 RF_4 RF_5 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF6 RF_5 RF_6 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF7 RF_6 RF_7 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF8 RF_7 RF_8 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF9 RF_8 RF_9 AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1
XRF10 RF_9 VOUT AVSS sky130_fd_pr__res_high_po w=1.41 l=41.5 m=1 mult=1

* CF
* Fifteen units keep Cf at 2.7 pF with low passives, where the loop has its least
* phase margin. Fourteen would give 2.5 pF there, which leaves too little margin.
XCF VIN VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=15 mult=15
.ends JPT_FB
