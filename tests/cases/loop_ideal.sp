loop_ideal: two-pole loop of ideal elements with a known phase margin
* A0 = 1e4 inverting, poles at 100 kHz and 10 MHz, feedback 0.1, output
* resistance 100 Ohm into 10 kOhm and 1 pF. The probe is named as in tb_loop.
E1 N1 0 0 INM 1e4
R1 N1 N2 1k
C1 N2 0 1.5915494n
E2 N3 0 N2 0 1
R2 N3 N4 1k
C2 N4 0 15.915494p
E3 NO 0 N4 0 1
ROUT NO VOUT_AMP 100
VPROBE VOUT_AMP VOUT dc 0 ac 1
IPROBE 0 VOUT dc 0 ac 0
R3 VOUT INM 9k
R4 INM 0 1k
CL VOUT 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 1G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 100 1G
let v_x = ac1.v(VOUT_AMP)
let v_y = ac1.v(VOUT)
let i_probe = ac2.i(VPROBE)
wrdata loop.txt v_x v_y i_probe
.endc
.end
