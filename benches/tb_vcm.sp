tb_vcm: VCM of the common-mode reference alone, awake with both charge windows closed

* SUPPLIES
VAVDD AVDD 0 {vdd}

* CONTROL
* PWRUP rises at 0.2 us. PRECHG and FASTCHG stay low, so only the string and
* the timer run, and VCM is read after 5.5 us, well past the latest timeout.
VPWRUP PWRUP 0 pwl(0 0 0.2u 0 0.202u {vdd})
VPWRUP_N PWRUP_N 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
VFASTCHG FASTCHG 0 0
VPRECHG PRECHG 0 0

* DEVICE UNDER TEST
XDUT AVDD 0 PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN JPT_VCM
CVCM_LOAD VCM 0 1p
RIBP IBP_1U 0 1Meg
RPD VIN 0 100Meg
CPD VIN 0 15p

* Each measure starts from -1, because a failed .meas keeps the old value.
.control
set num_threads=1
save v(VCM) v(AVDD)
tran 5n 6u
let avdd_end = -1
let vcm_end = -1
let vcm_before = -1
meas tran avdd_end avg v(AVDD) from=5.5u to=6u
meas tran vcm_end avg v(VCM) from=5.5u to=6u
meas tran vcm_before avg v(VCM) from=4.5u to=5u
if avdd_end <= 0 | vcm_end <= 0 | vcm_before <= 0
  echo "tb_vcm: a measure found nothing"
else
  let drift = abs(vcm_end - vcm_before)
  if drift > 1e-4
    echo "tb_vcm: VCM still moving at the end of the run"
  else
    let vcm_ratio = vcm_end/avdd_end
    echo "vcm_ratio = $&vcm_ratio"
    echo "vcm_v = $&vcm_end"
  end
end
.endc
.end
