tb_lin: static transfer of the awake front end over 0 to 8 uA
.include benches/lib/awake.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IPH 0 8u 0.5u
let vout = v(VOUT)
let vcm = v(VCM)
let vout_8u = vout[length(vout)-1]
echo "vout_8u_v = $&vout_8u"
wrdata lin.txt vout vcm
.endc
.end
