#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import jpt_model  # noqa: E402
import measure  # noqa: E402

PHOTODIODE = 15e-12
T_WAKE = 0.2e-6
T_PWRUP = T_WAKE + 1e-9   # middle of the 2 ns PWRUP edge
OVERDRIVE = 0.2
DECK_MINUTES = 8
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|^Too (few|many) parameters for subcircuit|is not a valid .* line, ignored",
                    re.M)


class BenchError(Exception):
    pass


# FILES AND RUNS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def repository_text(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def inline(path):
    """A repository deck or subcircuit file with its own .include lines written out."""
    lines = []
    for line in repository_text(path).splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        beside = os.path.join(os.path.dirname(path), name)
        lines.append(inline(beside if os.path.exists(os.path.join(ROOT, beside)) else name))
    return "\n".join(lines)


def kit_cell(name):
    path = os.path.join(setting("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(path) as handle:
        found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", handle.read())
    if not found:
        raise BenchError(f"the kit has no cell {name}")
    return found[0]


def parse_values(text, names):
    """Values printed as "name = number" in an ngspice log, each found once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        seen = found.get(name.lower())
        if not seen:
            raise BenchError(f"no value of {name} was printed")
        try:
            number = float(seen[-1])
        except ValueError:
            raise BenchError(f"{name} = {seen[-1]} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        values[name] = number
    return values


def run(folder, name, body):
    """Run one deck with the corner's header and the cells; return its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    header = os.path.abspath(setting("SIGNOFF_HEADER"))
    netlist = os.path.abspath(setting("SIGNOFF_NETLIST"))
    with open(deck, "w") as handle:
        handle.write(f"{name}: model parameters at {os.environ.get('SIGNOFF_CORNER', 'one corner')}\n"
                     f".include {header}\n.include {netlist}\n{body}\n.end\n")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice took more than {DECK_MINUTES} minutes, see {log}") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(errors[:2]) or f'exit {done.returncode}'}), see {log}")
    if "Transient op finished" in text:
        print(f"{name}: the operating point needed the transient fallback", file=sys.stderr)
    return text


def table(folder, filename, names):
    try:
        return measure.read_table(os.path.join(folder, filename), names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# DECKS

CONTROL = "set num_threads=1\nset wr_singlescale\nset wr_vecnames"
UNIT = "L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1"


def sample_drive(bench):
    """The .param lines of a wake-up bench and the sources on SAMPLE and SAMPLE_N."""
    lines = bench.splitlines()
    values = [line for line in lines if re.match(r"(?i)^\.param\b", line)]
    sources = [line for line in lines if re.match(r"(?i)^V\S*\s+(SAMPLE|SAMPLE_N)\s", line)]
    if sorted(line.split()[1].upper() for line in sources) != ["SAMPLE", "SAMPLE_N"]:
        raise BenchError("tb_wake must drive SAMPLE and SAMPLE_N with one source each")
    return "\n".join(values + sources)


def passive_deck():
    return f"""{inline("benches/lib/parts.sp")}

* FEEDBACK NETWORK
VIN VIN 0 {{vdd/4}}
VOUT VOUT 0 dc {{vdd/4+0.5}} ac 1
XFB VIN VOUT 0 JPT_FB

* ADC LOAD
* The switch is driven as tb_wake drives it and VOUT is at AVSS, as before PWRUP. A closed
* switch empties the sampling capacitor, and an open one leaves it at a level that only
* leakage sets, which then shares its charge with VOUT at PWRUP.
VBENCH VBENCH 0 {{vdd}}
{sample_drive(repository_text("benches/tb_wake.sp"))}
XADC_BENCH 0 0 VBENCH SAMPLE SAMPLE_N BENCH_ADC
VHOLD DRIVE 0 dc 0 ac 1
XADC_CLOSED DRIVE 0 VBENCH VBENCH 0 BENCH_ADC

.control
{CONTROL}
op
let rf_ohm = 0.5/abs(i(VIN))
let v_hold_v = v(xadc_bench.hold)
print rf_ohm v_hold_v
ac lin 1 100k 100k
let cf_farad = abs(imag(i(VIN)))/(2*pi*100e3)
let c_hold_farad = abs(imag(i(VHOLD)))/(2*pi*100e3)
print cf_farad c_hold_farad
.endc"""


def vcm_deck(t_fastchg):
    fall = T_WAKE + 2e-9 + t_fastchg
    return f"""{inline("benches/lib/parts.sp")}

* SUPPLIES
VAVDD AVDD 0 {{vdd}}
VBENCH VBENCH 0 {{vdd}}

* WAKE-UP WITH FAST CHARGE
* The core wakes on the same VCM with VIN held low. The precharge switch of each JPT_VCM
* works into its own photodiode, so that VCM carries the load it has in the circuit.
VPWRUP PWRUP_SRC 0 pwl(0 0 {T_WAKE} 0 {T_WAKE + 2e-9} {{vdd}})
RPWRUP PWRUP_SRC PWRUP 1k
VGATE GATE_OFF 0 pwl(0 {{vdd}} {T_WAKE} {{vdd}} {T_WAKE + 2e-9} 0)
VFAST FASTCHG_SRC 0 pwl(0 0 {T_WAKE} 0 {T_WAKE + 2e-9} {{vdd}} {fall} {{vdd}} {fall + 2e-9} 0)
RFAST FASTCHG_SRC FASTCHG 1k
XIBP VBENCH 0 IBP_1U GATE_OFF BENCH_IBP
XCORE AVDD 0 IBP_1U PWRUP PWRUP_N VIN_LOW VCM VOUT JPT_CORE
VVIN_LOW VIN_LOW 0 0
XFB VIN_LOW VOUT 0 JPT_FB
XADC VOUT 0 VBENCH VBENCH 0 BENCH_ADC
XVCM AVDD 0 PWRUP PWRUP_N FASTCHG VCM VIN_PRE JPT_VCM
XPD VIN_PRE 0 BENCH_PD
CW_VCM VCM 0 30f
CW_PWRUP_N PWRUP_N 0 20f
CLOAD VCM 0 1p

* INPUT CHARGE
* VIN follows VCM, as it does in the closed loop, so the follower's current is the charge
* that the waking input pair gives VIN.
XIBP_CHARGE VBENCH 0 IBP_CHARGE GATE_OFF BENCH_IBP
XCORE_CHARGE AVDD 0 IBP_CHARGE PWRUP PWRUP_N_CHARGE VIN_CHARGE VCM_CHARGE VOUT_CHARGE JPT_CORE
EVIN_CHARGE VIN_CHARGE 0 VCM_CHARGE 0 1
XFB_CHARGE REF_CHARGE VOUT_CHARGE 0 JPT_FB
VREF_CHARGE REF_CHARGE 0 {{vdd/4}}
XADC_CHARGE VOUT_CHARGE 0 VBENCH VBENCH 0 BENCH_ADC
XVCM_CHARGE AVDD 0 PWRUP PWRUP_N_CHARGE FASTCHG VCM_CHARGE VIN_PRE_CHARGE JPT_VCM
XPD_CHARGE VIN_PRE_CHARGE 0 BENCH_PD
CW_VCM_CHARGE VCM_CHARGE 0 30f
CW_PWRUP_N_CHARGE PWRUP_N_CHARGE 0 20f
CLOAD_CHARGE VCM_CHARGE 0 1p

.control
{CONTROL}
save v(VCM) v(VIN_PRE) v(VOUT) v(VCM_CHARGE) v(VOUT_CHARGE) i(EVIN_CHARGE)
tran 1n 4u 0 2n
let vcm = v(VCM)
let vin_pre = v(VIN_PRE)
let vout = v(VOUT)
let vcm_charge = v(VCM_CHARGE)
let vout_charge = v(VOUT_CHARGE)
let vin_current = i(EVIN_CHARGE)
wrdata vcm.txt vcm vin_pre vout vcm_charge vout_charge vin_current
.endc"""


def divider_deck():
    return f"""* SUPPLIES AND CONTROLS
* VIN_HELD stands for VIN where the loop holds it.
VAVDD AVDD 0 {{vdd}}
VQUIET AVDD_QUIET 0 dc {{vdd}} ac 1
VPWRUP_ON PWRUP_ON 0 {{vdd}}
VFAST_ON FASTCHG_ON 0 {{vdd}}
VFAST_OFF FASTCHG_OFF 0 0
VVIN_HELD VIN_HELD 0 {{vdd/4}}

* AWAKE, FOR NOISE
XMINV PWRUP_N_QUIET PWRUP_ON AVDD_QUIET AVDD_QUIET sky130_fd_pr__pfet_01v8 {UNIT}
XMINVN PWRUP_N_QUIET PWRUP_ON 0 0 sky130_fd_pr__nfet_01v8 {UNIT}
XVCM_QUIET AVDD_QUIET 0 PWRUP_ON PWRUP_N_QUIET FASTCHG_OFF VCM_QUIET VIN_HELD JPT_VCM
CLOAD_QUIET VCM_QUIET 0 1p

* AWAKE, FOR THE DIVIDER NETWORK
* A unit AC current goes into VIN with FASTCHG high, into VCM with FASTCHG high, and
* into VCM with FASTCHG low. The precharge input has no DC path but its switch, so it
* sits at the unloaded FAST_MID.
XMINV_ON PWRUP_N_ON PWRUP_ON AVDD AVDD sky130_fd_pr__pfet_01v8 {UNIT}
XMINVN_ON PWRUP_N_ON PWRUP_ON 0 0 sky130_fd_pr__nfet_01v8 {UNIT}
XVCM_PRE AVDD 0 PWRUP_ON PWRUP_N_ON FASTCHG_ON VCM_PRE VIN_PRE_AC JPT_VCM
IPRE 0 VIN_PRE_AC dc 0 ac 1
XVCM_FAST AVDD 0 PWRUP_ON PWRUP_N_ON FASTCHG_ON VCM_FAST VIN_FAST JPT_VCM
IFAST 0 VCM_FAST dc 0 ac 1
CPD_FAST VIN_FAST 0 15p
XVCM_STRING AVDD 0 PWRUP_ON PWRUP_N_ON FASTCHG_OFF VCM_STRING VIN_HELD JPT_VCM
ISTRING 0 VCM_STRING dc 0 ac 1
CW_VCM_STRING VCM_STRING 0 30f
CLOAD_STRING VCM_STRING 0 1p

.control
{CONTROL}
op
let mid_v = v(VIN_PRE_AC)
let vcm_v = v(VCM_STRING)
print mid_v vcm_v
ac dec 1 10 100k
let z_pre = v(VIN_PRE_AC)
let z_pre_vcm = v(VCM_PRE)
let z_fast = v(VCM_FAST)
let z_string = v(VCM_STRING)
wrdata network.txt z_pre z_pre_vcm z_fast z_string
noise v(VCM_QUIET) VQUIET dec 10 1k 100k
setplot noise1
let vcm_noise = onoise_spectrum
wrdata vcm_noise.txt vcm_noise
.endc"""


def core_deck():
    low = f"{{vdd/4-{OVERDRIVE}}}"
    return f"""{inline("benches/lib/parts.sp")}
.options sparse

* SUPPLIES
VAVDD AVDD 0 {{vdd}}
VBENCH VBENCH 0 {{vdd}}

* OPEN LOOP
* The inductor closes the loop at DC only, so the .op sits in the linear range and the
* input sees the drive alone above a fraction of a hertz.
XIBP_OPEN VBENCH 0 IBP_OPEN 0 BENCH_IBP
XCORE_OPEN AVDD 0 IBP_OPEN AVDD PWRUP_N_OPEN VIN_OPEN VCM_OPEN VOUT_OPEN JPT_CORE
VVCM_OPEN VCM_OPEN 0 {{vdd/4}}
VDRIVE DRIVE 0 dc 0 ac 1
CDRIVE DRIVE VIN_OPEN 1
LLOOP VOUT_OPEN VIN_OPEN 1G
XFB_OPEN REF_OPEN VOUT_OPEN 0 JPT_FB
VREF_OPEN REF_OPEN 0 {{vdd/4}}
XADC_OPEN VOUT_OPEN 0 VBENCH VBENCH 0 BENCH_ADC

* HIGH LIMIT
XIBP_HIGH VBENCH 0 IBP_HIGH 0 BENCH_IBP
XCORE_HIGH AVDD 0 IBP_HIGH AVDD PWRUP_N_HIGH VIN_HIGH VCM_HIGH VOUT_HIGH JPT_CORE
VVCM_HIGH VCM_HIGH 0 {{vdd/4}}
VVIN_HIGH VIN_HIGH 0 {low}
XFB_HIGH REF_HIGH VOUT_HIGH 0 JPT_FB
VREF_HIGH REF_HIGH 0 {{vdd/4}}
XADC_HIGH VOUT_HIGH 0 VBENCH VBENCH 0 BENCH_ADC

.control
{CONTROL}
op
let vout_high_v = v(VOUT_HIGH)
print vout_high_v
ac dec 20 1 1G
let gain = -v(VOUT_OPEN)/v(VIN_OPEN)
let drive = i(VDRIVE)
wrdata open.txt gain drive
noise v(VOUT_OPEN) VDRIVE dec 20 100 1Meg
setplot noise1
let en = inoise_spectrum
wrdata ota_noise.txt en
.endc"""


def step_deck():
    low, high = f"{{vdd/4-{OVERDRIVE}}}", f"{{vdd/4+{OVERDRIVE}}}"
    return f"""{inline("benches/lib/parts.sp")}
.options sparse

* SUPPLIES
VAVDD AVDD 0 {{vdd}}
VBENCH VBENCH 0 {{vdd}}

* WAKE-UP AND SLEW, INPUT OVERDRIVEN
* Keep this transient apart from the open-loop and high-limit cores. With them in the
* same circuit the extracted core's transient did not finish within 20 minutes at tt.
XIBP_STEP VBENCH 0 IBP_STEP GATE_OFF BENCH_IBP
VGATE GATE_OFF 0 pwl(0 {{vdd}} {T_WAKE} {{vdd}} {T_WAKE + 2e-9} 0)
VPWRUP PWRUP_SRC 0 pwl(0 0 {T_WAKE} 0 {T_WAKE + 2e-9} {{vdd}})
RPWRUP PWRUP_SRC PWRUP 1k
XCORE_STEP AVDD 0 IBP_STEP PWRUP PWRUP_N_STEP VIN_STEP VCM_STEP VOUT_STEP JPT_CORE
VVCM_STEP VCM_STEP 0 {{vdd/4}}
VVIN_STEP VIN_STEP 0 pwl(0 {low} 3u {low} 3.002u {high} 5u {high} 5.002u {low})
XFB_STEP REF_STEP VOUT_STEP 0 JPT_FB
VREF_STEP REF_STEP 0 {{vdd/4}}
XADC_STEP VOUT_STEP 0 VBENCH VBENCH 0 BENCH_ADC
CW_PWRUP_N PWRUP_N_STEP 0 20f

.control
{CONTROL}
save v(VOUT_STEP) v(VIN_STEP)
tran 2n 7u 0 2n
let vout = v(VOUT_STEP)
let vin = v(VIN_STEP)
wrdata step.txt vout vin
.endc"""


def wake_deck():
    """tb_wake as the testbench writes it, with its includes written out."""
    lines = repository_text("benches/tb_wake.sp").splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            body.append(inline(match[1]))
        elif line.strip().lower() != ".end":
            body.append(line)
    text = "\n".join(body)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text)
    return kit_cell("sky130_fd_sc_hd__buf_2") + "\n" + text


# EXTRACTION

def crossing(time, wave, level, start, rising):
    """First time after start at which wave passes level in the given direction."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    side = wave >= level if rising else wave <= level
    hits = np.nonzero(side[1:] & ~side[:-1])[0]
    if len(hits) == 0:
        raise BenchError(f"the wave never {'rises' if rising else 'falls'} through {level:.4g} V after {start * 1e6:.3g} us")
    index = hits[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def plateau(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"no samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return float(np.mean(wave[keep]))


def edge(time, wave, start, low, high, rising):
    """Slew between 30 % and 70 % of the swing, and the time at which the wave leaves its 10 % band."""
    swing = high - low
    levels = [low + share * swing for share in (0.1, 0.3, 0.7)]
    if not rising:
        levels = [high - share * swing for share in (0.1, 0.3, 0.7)]
    t10, t30, t70 = (crossing(time, wave, level, start, rising) for level in levels)
    return 0.4 * swing / (t70 - t30), t10


def open_loop(columns, cf):
    frequency = np.real(columns["frequency"])
    gain = columns["gain"]
    a0 = abs(gain[0])

    # dominant pole and GBW
    at = float(np.interp(5.0, np.log10(frequency), np.abs(gain)))
    if not 1 < at < a0:
        raise BenchError(f"open-loop gain {at:.3g} at 100 kHz against {a0:.3g} at DC")
    pole = 1e5 / math.sqrt((a0 / at) ** 2 - 1)
    gbw = a0 * pole

    # OTA input capacitance
    current = np.interp(5.0, np.log10(frequency), np.abs(np.imag(columns["drive"])))
    c_ota = current / (2 * math.pi * 1e5)

    # effective second pole, from the phase lag at the loop crossover
    crossover = gbw * cf / (cf + PHOTODIODE + c_ota)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    lag = -np.interp(math.log10(crossover), np.log10(frequency), phase) - math.degrees(math.atan(crossover / pole))
    f2 = crossover / math.tan(math.radians(lag)) if lag > 0.5 else 1000 * crossover
    return {"a0": a0, "gbw": gbw, "c_ota": c_ota, "f2": f2, "crossover": crossover}


def ota_noise(columns):
    frequency = np.real(columns["frequency"])
    power = np.real(columns["en"]) ** 2
    keep = (frequency >= 100) & (frequency <= 1e5)
    if np.count_nonzero(keep) < 5:
        raise BenchError("too few noise points from 100 Hz to 100 kHz")
    slope, white = np.polyfit(1 / frequency[keep], power[keep], 1)
    if white <= 0:
        raise BenchError("the OTA noise fit gives no white floor")
    return {"en_white": math.sqrt(white), "f_flicker": max(slope / white, 0.0)}


def spot_noise(columns, name, frequency):
    scale = np.real(columns["frequency"])
    if not scale[0] <= frequency <= scale[-1]:
        raise BenchError(f"{name} does not reach {frequency:g} Hz")
    return float(10 ** np.interp(math.log10(frequency), np.log10(scale), np.log10(np.real(columns[name]))))


def step_response(columns, vout_high):
    time, vout = columns["time"], columns["vout"]
    high = plateau(time, vout, 2.5e-6, 2.95e-6)
    low = plateau(time, vout, 4.5e-6, 4.95e-6)
    if abs(high - vout_high) > 0.05:
        raise BenchError(f"the overdriven output sits at {high:.3f} V in transient and {vout_high:.3f} V in .op")
    slew_down, leave_high = edge(time, vout, 3.001e-6, low, high, rising=False)
    slew_up, _ = edge(time, vout, 5.001e-6, low, high, rising=True)
    recover = max(leave_high - 3.001e-6 - 0.1 * (high - low) / slew_down, 0.0)
    return {"slew_up": slew_up, "slew_down": slew_down, "t_recover": recover}


def bias_delay(columns, slew_up):
    """The delay that puts the model's slew through mid-swing where the waking core is."""
    time, vout = columns["time"], columns["vout"]
    high = plateau(time, vout, 3.5e-6, 4e-6)
    start = crossing(time, vout, 0.3 * high, T_PWRUP + 20e-9, rising=True)
    before = float(np.min(vout[(time >= T_PWRUP + 20e-9) & (time <= start)]))
    t_mid = crossing(time, vout, 0.5 * high, T_PWRUP + 20e-9, rising=True)
    t_bias = t_mid - T_PWRUP - (0.5 * high - before) / slew_up
    if t_bias < 0:
        raise BenchError(f"the wake-up reaches mid-swing {-t_bias * 1e9:.0f} ns ahead of the slew line")
    return t_bias


def start_up(columns, band=10e-3):
    """End of the start-up of an OTA that wakes with its inputs tied, and where its output lands.

    After the start-up the output only drifts with the offset. The drift is fitted from 0.9 to
    1.1 us after PWRUP, before FASTCHG falls, and the start-up ends where the output last
    leaves a band around that line.
    """
    time, vout = columns["time"], columns["vout_charge"]
    keep = (time >= T_PWRUP + 0.9e-6) & (time <= T_PWRUP + 1.1e-6)
    if np.count_nonzero(keep) < 10:
        raise BenchError("too few samples to fit the drift after the balanced start-up")
    slope, offset = np.polyfit(time[keep], vout[keep], 1)
    line = offset + slope * time
    outside = np.nonzero((np.abs(vout - line) > band) & (time < T_PWRUP + 0.9e-6))[0]
    if len(outside) == 0:
        raise BenchError("the balanced output never leaves its drift line")
    last = outside[-1]
    return {"t_start": time[last] - T_PWRUP, "v_start": float(line[last])}


def divider_network(columns, mid, vcm, c_ota):
    """Thevenin parts of the fast divider, the two switches and the string, from unit AC currents.

    At the lowest frequency the capacitors are open, so with r_fast a, r_switch b, r_precharge p
    and r_string s the string alone gives s, VCM with FASTCHG high gives (a + b) || s, and the
    current into the precharge input gives p + a || (b + s) at VIN and a s / (a + b + s) at VCM.
    """
    frequency = np.real(columns["frequency"])
    string = float(np.real(columns["z_string"][0]))
    fast = float(np.real(columns["z_fast"][0]))
    into_vin = float(np.real(columns["z_pre"][0]))
    to_vcm = float(np.real(columns["z_pre_vcm"][0]))
    if not 0 < fast < string:
        raise BenchError(f"VCM sees {fast:.4g} ohm with FASTCHG high and {string:.4g} ohm without")
    both = fast * string / (string - fast)
    r_fast = to_vcm * (both + string) / string
    r_switch = both - r_fast
    r_precharge = into_vin - r_fast * (r_switch + string) / (both + string)
    if min(r_fast, r_switch, r_precharge) <= 0:
        raise BenchError(f"the divider network gives r_fast {r_fast:.4g}, r_switch {r_switch:.4g} "
                         f"and r_precharge {r_precharge:.4g} ohm")
    v_fast = (mid * (both + string) - vcm * r_fast) / (r_switch + string)

    # VCM capacitance, with the VCM half of the input pair taken as equal to the VIN half
    top = frequency[-1]
    admittance = 1 / columns["z_string"][-1]
    c_vcm = float(np.imag(admittance)) / (2 * math.pi * top) + c_ota
    return {"v_fast": v_fast, "r_fast": r_fast, "r_switch": r_switch, "r_precharge": r_precharge,
            "r_string": string, "c_vcm": c_vcm}


def wake_charge(columns, c_ota):
    """Charge that the waking input pair gives VIN, counted as the model counts it, and its timing.

    The model's Cin holds c_ota, which already takes c_ota VCM from VIN as VIN rises from
    AVSS, so that part is added back to the charge the follower saw. The timing is that of
    an even current with the same 10 % and 90 % points as the rise of the follower's charge.
    """
    time, current = columns["time"], columns["vin_current"]
    given = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    settled = plateau(time, given, 3.5e-6, 4e-6)
    if abs(given[-1] - settled) > 0.02 * abs(settled) + 1e-15:
        raise BenchError("the input charge is still moving at the end of the wake-up run")
    dip = int(np.argmin(given))
    rise = settled - given[dip]
    if rise <= 0:
        raise BenchError("the waking input pair gives VIN no charge")
    t10, t90 = (crossing(time, given, given[dip] + share * rise, time[dip], rising=True) for share in (0.1, 0.9))
    span = (t90 - t10) / 0.8
    return {"q_wake": settled + c_ota * plateau(time, columns["vcm_charge"], 3.5e-6, 4e-6),
            "t_charge": max(t10 - 0.1 * span - T_PWRUP, 0.0), "charge_span": span}


def release_charge(columns, fall, c_vcm):
    """Charge that the two switches put on VIN and VCM as FASTCHG falls, from the step of each node.

    VIN_PRE carries only its photodiode and VCM recovers with the string, far slower than the
    edge, so the largest change in the first 20 ns is the step.
    """
    time = columns["time"]
    steps = {}
    for name in ["vin_pre", "vcm"]:
        wave = columns[name]
        before = (time > fall - 40e-9) & (time < fall - 2e-9)
        after = (time > fall) & (time < fall + 20e-9)
        if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 5:
            raise BenchError(f"too few samples of {name} around the FASTCHG fall")
        change = wave[after] - np.mean(wave[before])
        steps[name] = float(change[np.argmax(np.abs(change))])
    return {"q_release_vin": steps["vin_pre"] * PHOTODIODE, "q_release_vcm": steps["vcm"] * c_vcm}


# COMPARISON

def extract(folder, pool):
    t_fastchg = jpt_model.sequencer_time(jpt_model.FAST_CYCLES)

    # longest first, two at a time
    decks = [("vcm", vcm_deck(t_fastchg)), ("wake", wake_deck()), ("step", step_deck()), ("core", core_deck()),
             ("passive", passive_deck()), ("divider", divider_deck())]
    jobs = {name: pool.submit(run, folder, name, body) for name, body in decks}
    logs = {name: job.result() for name, job in jobs.items()}

    passive = parse_values(logs["passive"], ["rf_ohm", "cf_farad", "v_hold_v", "c_hold_farad"])
    core = parse_values(logs["core"], ["vout_high_v"])
    levels = parse_values(logs["divider"], ["mid_v", "vcm_v"])
    vcm_noise = spot_noise(table(folder, "vcm_noise.txt", ["frequency", "vcm_noise"]), "vcm_noise", 1e4)
    loop = open_loop(table(folder, "open.txt", ["frequency", "gain", "drive"]), passive["cf_farad"])
    noise = ota_noise(table(folder, "ota_noise.txt", ["frequency", "en"]))
    step = step_response(table(folder, "step.txt", ["time", "vout", "vin"]), core["vout_high_v"])
    network = divider_network(table(folder, "network.txt", ["frequency", "z_pre", "z_pre_vcm", "z_fast", "z_string"]),
                              levels["mid_v"], levels["vcm_v"], loop["c_ota"])
    vcm_columns = table(folder, "vcm.txt", ["time", "vcm", "vin_pre", "vout", "vcm_charge", "vout_charge",
                                            "vin_current"])

    params = jpt_model.Params(
        rf=passive["rf_ohm"], cf=passive["cf_farad"], cin=PHOTODIODE + loop["c_ota"],
        a0=loop["a0"], gbw=loop["gbw"], f2=loop["f2"],
        slew_up=step["slew_up"], slew_down=step["slew_down"], t_recover=step["t_recover"],
        vout_high=core["vout_high_v"], t_bias=bias_delay(vcm_columns, step["slew_up"]),
        v_hold=passive["v_hold_v"], c_hold=passive["c_hold_farad"],
        **start_up(vcm_columns), **wake_charge(vcm_columns, loop["c_ota"]), vcm=levels["vcm_v"], **network,
        **release_charge(vcm_columns, T_WAKE + 2e-9 + t_fastchg, network["c_vcm"]),
        en_white=noise["en_white"], f_flicker=noise["f_flicker"], en_vcm=vcm_noise,
        temp=float(setting("SIGNOFF_TEMP")))
    try:
        params.check()
    except jpt_model.ModelError as error:
        raise BenchError(f"extracted parameters: {error}") from None
    transistor = measure.wake(table(folder, "wake.txt", ["time", "vout", "vcm", "ready", "pwrup", "avdd", "iph"]))
    return params, transistor, loop


def main():
    try:
        folder = os.path.abspath(setting("SIGNOFF_DIR"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            params, transistor, loop = extract(folder, pool)
        jpt_model.save(params, os.path.join(folder, "model_params.json"))
        model = jpt_model.figures(params)
    except (BenchError, measure.MeasureError, jpt_model.ModelError, OSError) as error:
        print(f"tb_model: {error}", file=sys.stderr)
        return 1

    for name, value in dataclasses.asdict(params).items():
        print(f"{name}: {value:.6g}", file=sys.stderr)
    print(f"loop crossover: {loop['crossover'] / 1e6:.3g} MHz", file=sys.stderr)

    t_model = model["t_settle_model_us"]
    t_transistor = transistor["t_settle_us"]
    figures = {
        "settle_err_pct": 100 * abs(t_model - t_transistor) / t_transistor,
        "t_settle_model_us": t_model,
        "t_settle_tran_us": t_transistor,
        "zt_1k_model_kohm": model["zt_1k_model_kohm"],
        "bw_model_khz": model["bw_model_khz"],
        "in_10k_model_pa": model["in_10k_model_pa"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"tb_model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
