#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import types

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import jpt_model  # noqa: E402
import measure  # noqa: E402

PHOTODIODE = 15e-12
T_WAKE = 0.2e-6
T_PWRUP = T_WAKE + 1e-9     # middle of the 2 ns PWRUP edge
OVERDRIVE = 0.2
LOAD_CURRENT = 2e-6
WINDOW = (0.5e-6, 0.7e-6)   # after PWRUP, inside the timeout at every corner
LONG_FAST_CHARGE = 1e-6     # PWRUP to the FASTCHG fall of the balanced cores
UNBALANCE = 40e-3           # VCM - VIN of the core that shows where following starts
PEAK_DROP = 1e-3            # fall that ends the rise of the balanced output
FIT_WINDOW = (0.15e-6, 0.6e-6)  # after PWRUP, the balanced core's VCM that the VCM charge is fitted to
FIT_STEP = 5e-9             # grid of the start and span of that charge
FIT_STARTS = 0.5e-6         # latest start on the grid
FIT_SPANS = 0.4e-6          # longest span on the grid
LATE_EDGE = -1e-9           # first CLK edge of the late phase of tb_wake
WAKE_BENCH = "benches/tb_wake.sp"
AMBIENT_BENCH = "benches/tb_amb.sp"
AMBIENT = 4e-6              # ambient of the mode's runs
LED = 4e-6                  # LED step of the mode's runs
SERVO_SPAN = 20e-3          # VOUT - VIN over which the servo's gain is fitted
NULL_SPAN = 50e-3           # and the null path's
AMBIENT_DRIVE = ["VPWRUP", "RPWRUP", "VCLK", "RCLK", "VAMB_EN", "VSAMPLE", "VSAMPLE_N", "VOFF", "XIBP", "XDUT",
                 "XPD", "BAMB", "BLED", "XADC", "CVCM_LOAD"]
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
    """A repository deck or subcircuit file with its own .include lines written out, apart from
    the corner file, which only the run folder holds."""
    lines = []
    for line in repository_text(path).splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if not match or match[1] == CORNER_FILE:
            lines.append(line)
            continue
        name = match[1]
        beside = os.path.join(os.path.dirname(path), name)
        lines.append(inline(beside if os.path.exists(os.path.join(ROOT, beside)) else name))
    return "\n".join(lines)


def wire_load(net):
    """Every capacitance of the extracted top-level wiring that touches net, lumped to AVSS."""
    total = 0.0
    for line in repository_text("design/jpt_top_wires.sp").splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and net in words[1:3]:
            total += spice_number(words[3])
    if total <= 0:
        raise BenchError(f"design/jpt_top_wires.sp gives no capacitance on {net}")
    return f"{total * 1e15:.2f}f"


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


def run(folder, name, text):
    """Run one deck with the corner's header and the cells after its title line; return its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    header = os.path.abspath(setting("SIGNOFF_HEADER"))
    netlist = os.path.abspath(setting("SIGNOFF_NETLIST"))
    title, _, body = text.partition("\n")
    if not re.search(r"(?im)^\.end\s*\Z", body):
        raise BenchError(f"the deck of {name} does not end with .end")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body.rstrip()}\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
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

CORNER_FILE = "model_corner.sp"   # written into the run folder, included by every deck of model/decks
MODEL_DECKS = ["vcm", "step", "core", "passive", "divider", "amb", "amb_loop", "amb_wake"]


def corner_file(folder, t_prechg, t_fastchg, t_sample, t_led, t_ready_ambient):
    """Write the .param lines that the model decks take from tb_model: the drive values that the
    extraction also uses, the sequencer windows and the wire loads of design/jpt_top_wires.sp."""
    values = {"t_wake": T_WAKE, "t_prechg": t_prechg, "t_fastchg": t_fastchg, "t_fastchg_long": LONG_FAST_CHARGE,
              "overdrive": OVERDRIVE, "unbalance": UNBALANCE, "load_current": LOAD_CURRENT,
              "t_sample": t_sample, "t_led": t_led, "t_ready_amb": t_ready_ambient,
              "i_amb": AMBIENT, "i_led": LED, "ramp": 0.0, "amb_en": 1, "t_edge": jpt_model.FIRST_EDGE}
    lines = [f"* {os.environ.get('SIGNOFF_CORNER', 'one corner')}, written by tb_model"]
    lines += [f".param {name}={value!r}" for name, value in values.items()]
    lines += [f".param c_wire_{net.lower()}={wire_load(net)}" for net in ["VCM", "PWRUP_N", "VIN", "VOUT"]]
    with open(os.path.join(folder, CORNER_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def model_deck(name):
    """A deck of model/decks with its repository includes written out."""
    return with_cells(inline(f"model/decks/{name}.sp"))


def with_cells(text):
    """A deck with $ROOT set and the kit cell that the sequencer's view needs placed after its title."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text)
    if "sky130_fd_sc_hd__buf_2" in text:
        title, _, body = text.partition("\n")
        text = f"{title}\n{kit_cell('sky130_fd_sc_hd__buf_2')}\n{body}"
    return text


def element_lines(deck, names):
    """The lines of the named elements of a deck, one each."""
    lines = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].upper() in names:
            if words[0].upper() in lines:
                raise BenchError(f"{words[0]} is placed twice")
            lines[words[0].upper()] = " ".join(words)
    missing = sorted(set(names) - set(lines))
    if missing:
        raise BenchError(f"no line for {missing}")
    return lines


def sample_drive(deck):
    """The sources on SAMPLE and SAMPLE_N of a deck, one each."""
    sources = [line.split() for line in deck.splitlines() if re.match(r"(?i)^V\S*\s+(SAMPLE|SAMPLE_N)\s", line)]
    if sorted(words[1].upper() for words in sources) != ["SAMPLE", "SAMPLE_N"]:
        raise BenchError("SAMPLE and SAMPLE_N must be driven by one source each")
    return sorted(sources, key=lambda words: words[1].upper())


def bench_deck(path, name, values=None):
    """A testbench as its deck writes it, with its includes written out, some .param lines
    set and each file it writes prefixed with name, so that several can share a folder."""
    title, *lines = repository_text(path).splitlines()
    body = []
    for line in lines:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        body.append(inline(match[1]) if match else line)
    text = "\n".join(body)
    for parameter, value in (values or {}).items():
        text, found = re.subn(rf"(?im)^\.param\s+{parameter}\s*=\s*\S+\s*$", f".param {parameter}={value}", text)
        if found != 1:
            raise BenchError(f"{path} sets .param {parameter} {found} times, not once")
    text = re.sub(r"(?im)^(\s*wrdata\s+)(\S+)", lambda match: f"{match[1]}{name}_{match[2]}", text)
    return with_cells(f"{title}\n{text}")


def run_length(path):
    """Stop time of the transient of a testbench, in seconds."""
    found = re.findall(r"(?im)^\s*tran\s+\S+\s+(\S+)", repository_text(path))
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} transient lines, not one")
    return spice_number(found[0])


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text.strip())
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    return float(match[1]) * scales.get((match[2] or "").lower(), 1.0)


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


def start_up(columns, lag, depart=3e-3):
    """The wake-up of the output stage and the hand-over to the first stage, from the balanced
    core and the core with its input below VCM.

    The balanced output rises from where its slope first reaches a fifth of its steepest to its
    first peak, v_start, the highest point before it first falls by PEAK_DROP. slew_wake and t_bias are the slope and the start of a line through the
    20 % and 80 % points of that rise. After the peak the output relaxes onto a line fitted from
    150 ns later to the FASTCHG fall, and tau_relax gives the exponential the same area as that
    relaxation. The first stage follows its input from where the two outputs part by depart.
    Every time is moved back by lag, the delay of the second pole from the model's first stage
    to VOUT.
    """
    time, balanced, lower = columns["time"], columns["vout_balanced"], columns["vout_lower"]
    since = time - T_PWRUP
    end = T_PWRUP + LONG_FAST_CHARGE - 10e-9
    parted = np.nonzero((since > 50e-9) & (np.abs(lower - balanced) > depart))[0]
    if len(parted) == 0:
        raise BenchError("the unbalanced core never leaves the balanced one")

    # output-stage rise
    slope = np.gradient(balanced, time)
    awake = (since > 50e-9) & (time < end)
    if np.count_nonzero(awake) < 10 or np.max(slope[awake]) <= 0:
        raise BenchError("the balanced output never rises")
    first = np.nonzero(awake & (slope > 0.2 * np.max(slope[awake])))[0][0]
    highest = np.maximum.accumulate(np.where(time >= time[first], balanced, -np.inf))
    falling = np.nonzero((time > time[first]) & (balanced < highest - PEAK_DROP))[0]
    if len(falling) == 0:
        raise BenchError("the balanced output never stops rising")
    peak = int(np.argmax(balanced[:falling[0]]))
    floor, v_start = float(balanced[first]), float(balanced[peak])
    t20, t80 = (crossing(time, balanced, floor + share * (v_start - floor), time[first], rising=True)
                for share in (0.2, 0.8))
    slew_wake = 0.6 * (v_start - floor) / (t80 - t20)
    t_bias = t20 - 0.2 * (v_start - floor) / slew_wake

    # relaxation
    keep = (time >= time[peak] + 150e-9) & (time <= end)
    if np.count_nonzero(keep) < 10:
        raise BenchError("too few samples to fit the balanced output before the FASTCHG fall")
    line = np.polyfit(time[keep], balanced[keep], 1)
    v_relax = float(np.polyval(line, time[peak])) - v_start
    after = (time >= time[peak]) & (time <= end)
    area = np.trapezoid(balanced[after] - np.polyval(line, time[after]), time[after])
    tau_relax = max(-area / v_relax, 1e-9) if abs(v_relax) > 1e-4 else 1e-9
    return {"t_bias": t_bias - T_PWRUP - lag, "slew_wake": slew_wake, "t_land": since[peak] - lag,
            "t_start": since[parted[0]] - lag, "v_start": v_start, "v_relax": v_relax, "tau_relax": tau_relax}


def divider_network(string, window, vcm, c_ota):
    """The string, and both dividers with their switches as Thevenin sources, from the awake
    .op and .ac and from the two copies in the window.

    The loaded copy gives up LOAD_CURRENT at each port. With FASTCHG high VCM sees r_fast in
    parallel with the string, and VIN sees r_precharge alone.
    """
    frequency = np.real(string["frequency"])
    r_string = float(np.real(string["z_string"][0]))
    time = window["time"]
    start, stop = T_PWRUP + WINDOW[0], T_PWRUP + WINDOW[1]
    level = {name: plateau(time, window[name], start, stop) for name in ["vcm_open", "vin_open", "vcm_load", "vin_load"]}
    both = (level["vcm_open"] - level["vcm_load"]) / LOAD_CURRENT
    r_precharge = (level["vin_open"] - level["vin_load"]) / LOAD_CURRENT
    if not 0 < both < r_string or r_precharge <= 0:
        raise BenchError(f"VCM sees {both:.4g} ohm with FASTCHG high and {r_string:.4g} ohm without, "
                         f"and VIN sees {r_precharge:.4g} ohm with PRECHG high")
    r_fast = both * r_string / (r_string - both)
    v_fast = (level["vcm_open"] / both - vcm / r_string) * r_fast

    # VCM capacitance, with the VCM half of the input pair taken as equal to the VIN half
    admittance = 1 / string["z_string"][-1]
    c_vcm = float(np.imag(admittance)) / (2 * math.pi * frequency[-1]) + c_ota
    return {"vcm": vcm, "r_string": r_string, "v_fast": v_fast, "r_fast": r_fast, "v_pre": level["vin_open"],
            "r_precharge": r_precharge, "c_vcm": c_vcm}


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
    return {"q_wake": settled + c_ota * plateau(time, columns["vcm_balanced"], 3.5e-6, 4e-6),
            "t_charge": max(t10 - 0.1 * span - T_PWRUP, 0.0), "charge_span": span}


def vcm_wake_charge(columns, network):
    """Charge that the waking input pair gives VCM, and its timing, fitted to the balanced core's VCM.

    The balanced core's VCM is the model's reference, with the fast divider on until its long
    FASTCHG falls, plus a charge that arrives at an even rate. The model's VCM is linear in that
    charge, so for every start and span on a grid of FIT_STEP the charge is the least-squares
    solution, and the start and span that leave the smallest residual are kept. The fit runs
    over FIT_WINDOW after PWRUP: earlier, the dividers' own start-up differs from the model's
    exponential by up to 25 mV and would set the fit. The VIN side cannot stand in for VCM, since
    its input sees the first stage's output through the pair's gate-drain capacitance and VCM's
    does not, so the two inputs take different charges.
    """
    reference = types.SimpleNamespace(**network)
    dt = FIT_STEP / 5
    steps = int(round(FIT_WINDOW[1] / dt)) + 1
    since = np.arange(steps) * dt
    starts, spans = np.meshgrid(np.arange(0, FIT_STARTS + FIT_STEP / 2, FIT_STEP),
                                np.arange(0, FIT_SPANS + FIT_STEP / 2, FIT_STEP), indexing="ij")
    starts, spans = starts.ravel(), spans.ravel()

    def share(moment):
        return np.clip((moment - starts) / np.maximum(spans, 1e-15), 0.0, 1.0) * (moment >= starts)

    # VCM without the charge, and its response to a unit charge for every start and span
    plain, unit = 0.0, np.zeros_like(starts)
    plain_wave, unit_wave = np.empty(steps), np.empty((steps, len(starts)))
    for index, moment in enumerate(since):
        plain_wave[index], unit_wave[index] = plain, unit
        fast = moment < LONG_FAST_CHARGE
        plain = jpt_model.reference_step(reference, plain, 0.0, fast, dt)
        unit = jpt_model.reference_step(reference, unit, share(moment + dt) - share(moment), fast, dt) \
            - jpt_model.reference_step(reference, 0.0, 0.0, fast, dt)
    keep = since >= FIT_WINDOW[0]
    if columns["time"][-1] < T_PWRUP + FIT_WINDOW[1]:
        raise BenchError("the balanced core's VCM ends before the window of the VCM charge fit")
    measured = np.interp(T_PWRUP + since[keep], columns["time"], columns["vcm_balanced"])
    left, response = measured - plain_wave[keep], unit_wave[keep]
    power = np.sum(response ** 2, axis=0)
    charge = np.where(power > 0, np.sum(response * left[:, None], axis=0) / np.maximum(power, 1e-300), 0.0)
    residual = np.sum((left[:, None] - charge * response) ** 2, axis=0)
    best = int(np.argmin(residual))
    if charge[best] <= 1e-15:  # 1 fC moves VCM by under 0.1 mV
        raise BenchError("the waking input pair gives VCM no charge")
    if starts[best] >= FIT_STARTS or spans[best] >= FIT_SPANS:
        raise BenchError(f"the VCM charge fit ends on the edge of its grid (start {starts[best]:.3g} s, "
                         f"span {spans[best]:.3g} s)")
    return {"q_wake_vcm": float(charge[best]), "t_charge_vcm": float(starts[best]),
            "charge_span_vcm": float(spans[best])}


def release_charge(columns, c_vcm):
    """Charge that the precharge switch puts on VIN as PRECHG falls and the fast-charge switch
    on VCM as FASTCHG falls.

    Each switch opens where its gate passes half the supply. The node before it is taken on
    the line of its last 20 ns, because VIN_PRE is still charging, and after it as the mean
    of 3 to 10 ns later. VIN_PRE then only holds, and VCM recovers far slower than that.
    """
    time = columns["time"]
    steps = {}
    for name, gate in [("vin_pre", "pre_on"), ("vcm", "fast_on")]:
        level = 0.5 * np.max(columns[gate])
        t_open = crossing(time, columns[gate], level, T_PWRUP + 50e-9, rising=False)
        before = (time > t_open - 20e-9) & (time < t_open - 1e-9)
        after = (time > t_open + 3e-9) & (time < t_open + 10e-9)
        if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 3:
            raise BenchError(f"too few samples of {name} around the opening of its switch")
        line = np.polyfit(time[before], columns[name][before], 1)
        steps[name] = float(np.mean(columns[name][after]) - np.polyval(line, t_open))
    return {"q_release_vin": steps["vin_pre"] * PHOTODIODE, "q_release_vcm": steps["vcm"] * c_vcm}


def source_curve(columns, i_floor, vdd):
    """gm_eff of the degenerated source at the floor current and at the floor current and the top
    of the ambient range, from its current against its gate with VIN at VCM.

    The port current is the source's less the floor's. Only the part of the ramp below AVDD
    where the source gives at least half the floor current is read.
    """
    hold, first = np.unique(columns["hold"], return_index=True)
    current = columns["port"][first] + i_floor
    keep = (hold <= vdd) & (current >= 0.5 * i_floor)
    hold, current = hold[keep], current[keep]
    if len(hold) < 10 or np.any(np.diff(current) >= 0):
        raise BenchError("the source's current does not fall steadily as its gate rises")
    slope = -np.gradient(current, hold)
    values = {}
    for name, level in [("gm_floor", i_floor), ("gm_full", i_floor + jpt_model.AMBIENT_FULL)]:
        if not current[-1] < level < current[0]:
            raise BenchError(f"the gate sweep does not reach {level * 1e6:.3g} uA of source current")
        values[name] = float(np.interp(level, current[::-1], slope[::-1]))
    return values


def servo_gain(columns):
    """The servo's transconductance, offset and output limits, and the null path, from VOUT - VIN.

    The servo draws current from the hold node (pull) when VOUT is above VIN. Its gain and
    offset are a line through SERVO_SPAN either side of zero, and the null path's resistance
    a line through NULL_SPAN. Its limits are the most it draws and gives over the sweep.
    """
    difference, pull, null = columns["diff"], columns["pull"], columns["null"]
    near = np.abs(difference) <= SERVO_SPAN
    if np.count_nonzero(near) < 3:
        raise BenchError("too few servo points near zero")
    gain, at_zero = np.polyfit(difference[near], pull[near], 1)
    conductance = np.polyfit(difference[np.abs(difference) <= NULL_SPAN], null[np.abs(difference) <= NULL_SPAN], 1)[0]
    if gain <= 0 or conductance <= 0:
        raise BenchError(f"the servo gives {gain:.3g} S and the null path {conductance:.3g} S")
    if not np.max(pull) > 0 > np.min(pull):
        raise BenchError("the servo output does not change sign over the sweep")
    return {"gm_servo": float(gain), "v_offset": float(-at_zero / gain), "i_pull": float(np.max(pull)),
            "i_push": float(-np.min(pull)), "r_null": float(1 / conductance)}


def null_and_hold(columns, i_floor, c_hold, t_ready):
    """Source current as FASTCHG falls, and the charges of the hold and the null path.

    The port current is what the block takes from VIN: the floor's less the source's while the
    null path is open. The hold node is taken from the 20 ns before AMB_SAMPLE falls to the
    20 ns before READY (t_ready after PWRUP), so q_hold holds the switch charge and what the
    servo's swing feeds through to LED_ON and after. The null path's charge is the pulse of the
    port current across the fall against its levels before and after.
    """
    time, port, hold = columns["time"], columns["port"], columns["hold"]
    half = 0.5 * np.max(columns["fast"])
    t_fast = crossing(time, columns["fast"], half, T_PWRUP + 50e-9, rising=False)
    t_open = crossing(time, columns["sample"], half, t_fast, rising=False)
    t_end = T_PWRUP + t_ready
    if time[-1] < t_end:
        raise BenchError("the null run ends before READY")
    i_preset = i_floor - plateau(time, port, t_fast - 20e-9, t_fast - 2e-9)
    before = plateau(time, port, t_open - 20e-9, t_open - 2e-9)
    after = plateau(time, port, t_open + 40e-9, t_open + 100e-9)
    pulse = (time >= t_open - 2e-9) & (time <= t_open + 40e-9)
    baseline = np.where(time[pulse] < t_open, before, after)
    q_null = -np.trapezoid(port[pulse] - baseline, time[pulse])
    step = plateau(time, hold, t_end - 20e-9, t_end) - plateau(time, hold, t_open - 20e-9, t_open - 2e-9)
    return {"i_preset": i_preset, "q_hold": step * c_hold, "q_null": float(q_null)}


def ambient_parameters(folder, log):
    printed = parse_values(log, ["floor_a", "c_hold_farad", "c_vin_farad"])
    vdd = float(setting("SIGNOFF_VDD"))
    i_floor, c_hold, c_vin = -printed["floor_a"], -printed["c_hold_farad"], -printed["c_vin_farad"]
    if i_floor <= 0 or c_hold <= 0 or c_vin < 0:
        raise BenchError(f"the floor draws {i_floor:.3g} A, the hold node holds {c_hold:.3g} F and VIN "
                         f"{c_vin:.3g} F")
    t_ready = jpt_model.sequencer_time(jpt_model.AMB_CYCLES + 1 + jpt_model.LED_CYCLES)
    values = {"r_floor": vdd / 4 / i_floor, "c_hold": c_hold, "c_vin": c_vin,
              **source_curve(table(folder, "amb_source.txt", ["hold", "port"]), i_floor, vdd),
              **servo_gain(table(folder, "amb_servo.txt", ["diff", "pull", "null"])),
              **null_and_hold(table(folder, "amb_loop.txt", ["time", "hold", "sample", "fast", "port"]),
                              i_floor, c_hold, t_ready)}
    return jpt_model.Ambient(**values)


def ambient_settle(columns, band=4e-3, final_window=1e-6):
    """t_settle of the transistor run of the mode, and VOUT - VCM at AMB_SAMPLE's fall and at the end."""
    time, vout, half = columns["time"], columns["vout"], columns["avdd"] / 2
    t_pwrup = measure.rising_edge(time, columns["pwrup"], half)
    if t_pwrup is None:
        raise BenchError("PWRUP never rises in the mode's run")
    t_hold = measure.falling_edge(time, columns["sample"], half, t_pwrup)
    t_led = measure.rising_edge(time, columns["led_on"], half, t_pwrup)
    t_ready = measure.rising_edge(time, columns["ready"], half, t_pwrup)
    if t_hold is None or t_led is None or t_ready is None or not t_hold < t_led < t_ready:
        raise BenchError("AMB_SAMPLE, LED_ON and READY do not follow in turn in the mode's run")
    final = measure.window_mean(time, vout, time[-1] - final_window)
    difference = vout - columns["vcm"]
    return {"t_settle_us": (measure.settle_time(time, vout, final, band) - t_pwrup) * 1e6,
            "hold_mv": float(np.interp(t_hold, time, difference)) * 1e3,
            "final_mv": measure.window_mean(time, difference, time[-1] - final_window) * 1e3,
            "t_led_us": (t_led - t_pwrup) * 1e6, "t_ready_us": (t_ready - t_pwrup) * 1e6}


# COMPARISON

def extract(folder, pool):
    corner_file(folder, *(jpt_model.sequencer_time(count) for count in
                          [jpt_model.PRE_CYCLES, jpt_model.FAST_CYCLES, jpt_model.AMB_CYCLES, jpt_model.AMB_CYCLES + 1,
                           jpt_model.AMB_CYCLES + 1 + jpt_model.LED_CYCLES]))
    model = {name: model_deck(name) for name in MODEL_DECKS}
    if sample_drive(model["passive"]) != sample_drive(repository_text(WAKE_BENCH)):
        raise BenchError(f"model/decks/passive.sp must drive SAMPLE and SAMPLE_N as {WAKE_BENCH} does")
    if element_lines(model["amb_wake"], AMBIENT_DRIVE) != element_lines(repository_text(AMBIENT_BENCH), AMBIENT_DRIVE):
        raise BenchError(f"model/decks/amb_wake.sp must drive and light the circuit as {AMBIENT_BENCH} does")
    decks = [("amb_wake", model["amb_wake"]), ("vcm", model["vcm"]),
             ("wake", bench_deck(WAKE_BENCH, "wake")),
             ("wake_lit", bench_deck(WAKE_BENCH, "wake_lit", {"i_dark": "8u", "i_step": "0"})),
             ("wake_late", bench_deck(WAKE_BENCH, "wake_late", {"t_edge": "-1n"})),
             ("step", model["step"]), ("core", model["core"]), ("noise", bench_deck("benches/tb_noise.sp", "noise")),
             ("ac", bench_deck("benches/tb_ac.sp", "ac")), ("passive", model["passive"]), ("divider", model["divider"]),
             ("amb_loop", model["amb_loop"]), ("amb", model["amb"])]

    # longest first, two at a time
    jobs = {name: pool.submit(run, folder, name, body) for name, body in decks}
    logs = {name: job.result() for name, job in jobs.items()}

    passive = parse_values(logs["passive"], ["rf_ohm", "cf_farad", "v_hold_v", "c_hold_farad"])
    core = parse_values(logs["core"], ["vout_high_v"])
    levels = parse_values(logs["divider"], ["vcm_v"])
    vcm_noise = spot_noise(table(folder, "vcm_noise.txt", ["frequency", "vcm_noise"]), "vcm_noise", 1e4)
    loop = open_loop(table(folder, "open.txt", ["frequency", "gain", "drive"]), passive["cf_farad"])
    noise = ota_noise(table(folder, "ota_noise.txt", ["frequency", "en"]))
    step = step_response(table(folder, "step.txt", ["time", "vout", "vin"]), core["vout_high_v"])
    network = divider_network(table(folder, "string.txt", ["frequency", "z_string"]),
                              table(folder, "window.txt", ["time", "vcm_open", "vin_open", "vcm_load", "vin_load"]),
                              levels["vcm_v"], loop["c_ota"])
    vcm_columns = table(folder, "vcm.txt", ["time", "vcm", "vin_pre", "pre_on", "fast_on", "vout_balanced",
                                            "vout_lower", "vcm_balanced", "vin_current"])

    params = jpt_model.Params(
        rf=passive["rf_ohm"], cf=passive["cf_farad"], cin=PHOTODIODE + loop["c_ota"],
        a0=loop["a0"], gbw=loop["gbw"], f2=loop["f2"],
        slew_up=step["slew_up"], slew_down=step["slew_down"], t_recover=step["t_recover"],
        vout_high=core["vout_high_v"], v_hold=passive["v_hold_v"], c_hold=passive["c_hold_farad"],
        **start_up(vcm_columns, 1 / (2 * math.pi * loop["f2"])), **wake_charge(vcm_columns, loop["c_ota"]),
        **vcm_wake_charge(vcm_columns, network),
        **network, **release_charge(vcm_columns, network["c_vcm"] - loop["c_ota"]),
        en_white=noise["en_white"], f_flicker=noise["f_flicker"], en_vcm=vcm_noise,
        temp=float(setting("SIGNOFF_TEMP")), ambient=ambient_parameters(folder, logs["amb"]))
    try:
        params.check()
    except jpt_model.ModelError as error:
        raise BenchError(f"extracted parameters: {error}") from None

    names = measure.BENCHES["wake"][1]
    transistor = {
        "ac": parse_values(logs["ac"], ["zt_1k_kohm", "bw_khz"]),
        "noise": parse_values(logs["noise"], ["in_10k_pa"]),
        **{name: measure.wake(table(folder, f"{name}_wake.txt", names)) for name in ["wake", "wake_lit", "wake_late"]},
        "amb_wake": ambient_settle(table(folder, "amb_wake.txt", ["time", "vout", "vcm", "ready", "pwrup", "led_on",
                                                                  "sample", "avdd"])),
    }
    return params, transistor, loop


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / abs(transistor)


def main():
    try:
        folder = os.path.abspath(setting("SIGNOFF_DIR"))
        stop = run_length(WAKE_BENCH)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            params, transistor, loop = extract(folder, pool)
        jpt_model.save(params, os.path.join(folder, "model_params.json"))
        model = jpt_model.figures(params, stop)
        late = dataclasses.replace(params, first_edge=LATE_EDGE)
        t_model = {
            "wake": model["t_settle_model_us"],
            "wake_lit": jpt_model.t_settle(params, i_step=0.0, i_dark=8e-6, t_stop=stop) * 1e6,
            "wake_late": jpt_model.t_settle(late, t_stop=stop) * 1e6,
        }
        mode = jpt_model.ambient_figures(params, AMBIENT, LED)
    except (BenchError, measure.MeasureError, jpt_model.ModelError, OSError) as error:
        print(f"tb_model: {error}", file=sys.stderr)
        return 1

    for name, value in dataclasses.asdict(params).items():
        if name != "ambient":
            print(f"{name}: {value:.6g}", file=sys.stderr)
    for name, value in dataclasses.asdict(params.ambient).items():
        print(f"ambient {name}: {value:.6g}", file=sys.stderr)
    print(f"loop crossover: {loop['crossover'] / 1e6:.3g} MHz", file=sys.stderr)

    # The first figure is the locked row and the second the row of the mode. The rest compare
    # runs that gave the model nothing.
    comparisons = [
        ("settle", "t_settle", "us", t_model["wake"], transistor["wake"]["t_settle_us"]),
        ("amb_settle", "t_settle_amb", "us", mode["t_settle_us"], transistor["amb_wake"]["t_settle_us"]),
        ("settle_lit", "t_settle_lit", "us", t_model["wake_lit"], transistor["wake_lit"]["t_settle_us"]),
        ("settle_late", "t_settle_late", "us", t_model["wake_late"], transistor["wake_late"]["t_settle_us"]),
        ("zt", "zt_1k", "kohm", model["zt_1k_model_kohm"], transistor["ac"]["zt_1k_kohm"]),
        ("bw", "bw", "khz", model["bw_model_khz"], transistor["ac"]["bw_khz"]),
        ("noise", "in_10k", "pa", model["in_10k_model_pa"], transistor["noise"]["in_10k_pa"]),
    ]
    figures = {}
    for prefix, stem, unit, modelled, measured in comparisons:
        figures[f"{prefix}_err_pct"] = error_pct(modelled, measured)
        figures[f"{stem}_model_{unit}"] = modelled
        figures[f"{stem}_tran_{unit}"] = measured
    for name in ["hold_mv", "final_mv"]:
        figures[f"amb_{name.replace('_mv', '')}_model_mv"] = mode[name]
        figures[f"amb_{name.replace('_mv', '')}_tran_mv"] = transistor["amb_wake"][name]
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"tb_model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
