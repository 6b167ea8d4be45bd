tb_fb: Rf and Cf of the feedback network between VIN and VOUT

* BIAS
VOUT_BIAS VOUT 0 {vdd/4}

* DEVICE UNDER TEST
* VIN is driven by a 1 A test current, so v(VIN) - v(VOUT) reads the impedance
* directly. Both ports sit at VCM, as in the loop.
XDUT VIN VOUT 0 JPT_FB
IDRIVE 0 VIN dc 0 ac 1

.control
set num_threads=1
op
ac dec 20 100 10Meg
let z = v(VIN) - v(VOUT)
let zmag = mag(z)
let g = real(1/z)
let b = imag(1/z)
meas ac zf_1k find zmag at=1k
meas ac g_1k find g at=1k
meas ac b_1k find b at=1k
let zf_1k_kohm = zf_1k/1000
let rf_kohm = 1/g_1k/1000
let cf_pf = b_1k/(2*pi*1000)*1e12
let pole_khz = g_1k/b_1k
echo "zf_1k_kohm = $&zf_1k_kohm"
echo "rf_kohm = $&rf_kohm"
echo "cf_pf = $&cf_pf"
echo "pole_khz = $&pole_khz"
.endc
.end
