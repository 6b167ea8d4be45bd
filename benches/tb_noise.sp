tb_noise: input-referred current noise of the awake front end
.include benches/lib/awake.sp

* The noise is referred to IPH, so inoise_spectrum is in A/rtHz. The 100 MOhm
* shunt of the bench diode is part of the source and adds 0.013 pA/rtHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* spectrum for the datasheet
noise v(VOUT) IPH dec 10 100 1Meg
setplot noise1
let in_spectrum = inoise_spectrum
wrdata noise.txt in_spectrum

* spot noise at 10 kHz
noise v(VOUT) IPH lin 1 10k 10k
setplot noise3
let in_10k = inoise_spectrum
let out_10k = onoise_spectrum
let f_noise_hz = frequency
echo "f_noise_hz = $&f_noise_hz"
let in_10k_pa = in_10k*1e12
let out_10k_nv = out_10k*1e9
echo "in_10k_pa = $&in_10k_pa"
echo "out_10k_nv = $&out_10k_nv"
.endc
.end
