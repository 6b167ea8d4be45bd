tb_ac: transimpedance and bandwidth of the awake front end
.include benches/lib/awake.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_op = v(VCM)
let vin_op = v(VIN)
echo "vcm_op_v = $&vcm_op"
echo "vin_op_v = $&vin_op"
ac dec 40 10 100Meg
let zt = abs(v(VOUT))
wrdata zt.txt zt
meas ac zt_1k find zt at=1k
let zt_3db = zt_1k/sqrt(2)
meas ac bw when zt=$&zt_3db fall=1
let zt_1k_kohm = zt_1k/1000
let bw_khz = bw/1000
echo "zt_1k_kohm = $&zt_1k_kohm"
echo "bw_khz = $&bw_khz"
.endc
.end
