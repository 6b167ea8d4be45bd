tb_offset: output offset at zero input, one mismatch sample a run
.include benches/lib/awake.sp

.control
set num_threads=1
op
let vos_mv = (v(VOUT)-v(VCM))*1000
let vcm_v = v(VCM)
echo "vos_mv = $&vos_mv"
echo "vcm_v = $&vcm_v"
.endc
.end
