tb_amb_leak: current that the ambient cancellation pushes into VIN with the mode off

* SUPPLIES
VAVDD AVDD 0 {vdd}
VIBP IBP_1U 0 0.6

* CONTROL
VMODE AMB_MODE 0 0
VSAMPLE AMB_SAMPLE 0 0
VFASTCHG FASTCHG 0 0

* DEVICE UNDER TEST
* VIN and VOUT are held at VCM, so the null path carries no current and
* only the off source and the off floor sink remain on VIN.
VVIN VIN 0 0.45
VVOUT VOUT 0 0.45
XDUT AVDD 0 IBP_1U AMB_MODE AMB_SAMPLE FASTCHG VIN VOUT HOLD JPT_AMB

* The current into the positive node of VVIN is what the block pushes into
* VIN. Its magnitude is judged, since a sink would disturb the TIA as much.
.control
set num_threads=1
op
let into_vin = i(VVIN)
let amb_leak = abs(into_vin) * 1e9
let amb_vin = into_vin * 1e9
echo "amb_leak_na = $&amb_leak"
echo "amb_vin_na = $&amb_vin"
.endc
.end
