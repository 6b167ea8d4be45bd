tb_offset: output offset at zero input, one mismatch sample a run and the same point without mismatch
.include benches/lib/awake.sp

.control
set num_threads=1
op
let vos_mv = (v(VOUT)-v(VCM))*1000
let vcm_v = v(VCM)
echo "vos_mv = $&vos_mv"
echo "vcm_v = $&vcm_v"

* SYSTEMATIC OFFSET
* The kit scales every mismatch draw by MC_MM_SWITCH, so the reload after
* setting it to 0 solves the same circuit with no mismatch at all.
alterparam MC_MM_SWITCH=0
reset
op
let vos_sys_mv = (v(VOUT)-v(VCM))*1000
echo "vos_sys_mv = $&vos_sys_mv"
.endc
.end
