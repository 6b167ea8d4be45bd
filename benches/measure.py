#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# READING

def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors come as two columns of one name (real, imaginary). Every name in
    `names` must be in the header, and every row must be numeric and finite.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    width = len(lines[1])
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if any(len(row) != width for row in lines[1:]):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    if width != len(header):
        raise MeasureError(f"{path}: {width} columns for header {header}")
    columns = {}
    index = 0
    while index < width:
        name = header[index]
        if index + 1 < width and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    columns["scale"] = data[:, 0]
    return columns


def rising_edge(time, wave, level, start=0.0):
    """First time after `start` at which `wave` rises through `level`."""
    above = wave >= level
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level[index - 1] - wave[index - 1]) / (
                (wave[index] - wave[index - 1]) - (level[index] - level[index - 1]))
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def falling_edge(time, wave, level, start=0.0):
    """First time after `start` at which `wave` falls through `level`."""
    return rising_edge(time, -wave, -level, start)


def window_mean(time, wave, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("final window holds fewer than two samples")
    span = time[keep][-1] - time[keep][0]
    return np.trapezoid(wave[keep], time[keep]) / span


# WAKE-UP

def settle_time(time, wave, final, band):
    """Last exit of `wave` from `final` +/- `band`, searched back from the end.

    Returns the end time when the wave is outside the band at the end, and the
    first time when it never leaves the band.
    """
    error = np.abs(wave - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def wake(columns, band=4e-3, final_window=1e-6):
    time = columns["time"]
    vout = columns["vout"]
    vcm = columns["vcm"]
    half = columns["avdd"] / 2
    if time[-1] - time[0] < 3 * final_window:
        raise MeasureError("run too short for the final window")

    t_pwrup = rising_edge(time, columns["pwrup"], half)
    if t_pwrup is None:
        raise MeasureError("PWRUP never rises")
    if np.any(columns["ready"][time <= t_pwrup] > half[time <= t_pwrup]):
        raise MeasureError("READY is high before PWRUP")
    t_ready = rising_edge(time, columns["ready"], half, t_pwrup)
    if t_ready is None:
        raise MeasureError("READY never rises")
    after = time >= t_ready
    if np.any(columns["ready"][after][1:] < half[after][1:]):
        raise MeasureError("READY falls again while PWRUP is high")

    final = window_mean(time, vout, time[-1] - final_window)
    t_settle = settle_time(time, vout, final, band)
    err_ready = np.max(np.abs(vout[after] - final))
    difference = vout - vcm
    final_difference = window_mean(time, difference, time[-1] - final_window)
    err_difference = np.max(np.abs(difference[after] - final_difference))
    reading = np.interp(t_ready, time, vout - vcm)
    current = np.interp(t_ready, time, columns["iph"])
    if current <= 0:
        raise MeasureError("no photocurrent at READY")

    t_fastchg = falling_edge(time, columns["fastchg"], half, t_pwrup)
    if t_fastchg is None:
        raise MeasureError("FASTCHG never falls after PWRUP")
    t_prechg = falling_edge(time, columns["prechg"], half, t_pwrup)
    if t_prechg is None:
        raise MeasureError("PRECHG never falls after PWRUP")
    if t_prechg > t_fastchg:
        raise MeasureError("PRECHG falls after FASTCHG")

    # Charge from AVDD between PWRUP and READY, times the supply, is the
    # energy that one reading costs before the ADC samples.
    power = columns["idd"] * columns["avdd"]
    inside = (time > t_pwrup) & (time < t_ready)
    span = np.concatenate(([t_pwrup], time[inside], [t_ready]))
    energy = np.trapezoid(np.interp(span, time, power), span)

    vcm_final = window_mean(time, vcm, time[-1] - final_window)
    t_vcm = settle_time(time, vcm, vcm_final, 1e-3)
    return {
        "t_settle_us": (t_settle - t_pwrup) * 1e6,
        "t_ready_us": (t_ready - t_pwrup) * 1e6,
        "err_ready_mv": err_ready * 1e3,
        "err_diff_mv": err_difference * 1e3,
        "zread_kohm": reading / current / 1e3,
        "t_fastchg_us": (t_fastchg - t_pwrup) * 1e6,
        "t_prechg_us": (t_prechg - t_pwrup) * 1e6,
        "energy_nj": energy * 1e9,
        "vcm_settle_us": (t_vcm - t_pwrup) * 1e6,
        "vout_final_v": final,
        "vcm_final_v": vcm_final,
        "settled_at_end": float(t_settle < time[-1]),
    }


# AMBIENT MODE

LED_CURRENT = 4e-6   # i_led of tb_amb
AMBIENT_LEVELS = {"0": "0", "0.25u": "0p25u", "1u": "1u", "4u": "4u", "8u": "8u"}
AMBIENT_COLUMNS = ["time", "v(VOUT)", "v(VCM)", "v(READY)", "v(PWRUP)", "v(LED_ON)", "v(XDUT.AMB_SAMPLE)",
                   "v(AVDD)", "i(VAVDD)"]


def ambient_run(columns, final_window=0.5e-6):
    """Times and VOUT - VCM of one run of tb_amb, from PWRUP."""
    time = columns["time"]
    half = columns["v(AVDD)"] / 2
    difference = columns["v(VOUT)"] - columns["v(VCM)"]
    t_pwrup = rising_edge(time, columns["v(PWRUP)"], half)
    if t_pwrup is None:
        raise MeasureError("PWRUP never rises")
    t_ready = rising_edge(time, columns["v(READY)"], half, t_pwrup)
    if t_ready is None:
        raise MeasureError("READY never rises")
    if time[-1] - t_ready < final_window:
        raise MeasureError("run ends too soon after READY")
    run = {
        "t_ready": t_ready - t_pwrup,
        "reading": np.interp(t_ready, time, difference),
        "final": window_mean(time, difference, time[-1] - final_window),
        "idd": -window_mean(time, columns["i(VAVDD)"], time[-1] - final_window),
    }
    t_hold = falling_edge(time, columns["v(XDUT.AMB_SAMPLE)"], half, t_pwrup)
    if t_hold is not None:
        t_led = rising_edge(time, columns["v(LED_ON)"], half, t_hold)
        if t_led is None:
            raise MeasureError("LED_ON never rises after the hold")
        run["t_hold"] = t_hold - t_pwrup
        run["hold"] = np.interp(t_hold, time, difference)
        run["step"] = np.interp(t_led, time, difference) - run["hold"]
    return run


def ambient(folder):
    """Figures of tb_amb: every level and case against the run with the mode off."""
    def load(name):
        return ambient_run(read_table(os.path.join(folder, f"amb_{name}.txt"), AMBIENT_COLUMNS))

    reference = load("reference")
    if "hold" in reference:
        raise MeasureError("AMB_SAMPLE falls in the run with the mode off")
    zt_led = reference["final"]
    figures = {"amb_zt_led_mv": zt_led * 1e3}
    worst = {"amb_ready_us": 0.0, "amb_read_mv": 0.0, "amb_hold_mv": 0.0, "amb_step_mv": 0.0}
    for level, tag in AMBIENT_LEVELS.items():
        run = load(level)
        if "hold" not in run:
            raise MeasureError(f"AMB_SAMPLE never falls at {level}A")
        error = run["reading"] - zt_led
        figures[f"amb_ready_{tag}_us"] = run["t_ready"] * 1e6
        figures[f"amb_read_{tag}_mv"] = error * 1e3
        figures[f"amb_hold_{tag}_mv"] = run["hold"] * 1e3
        figures[f"amb_step_{tag}_mv"] = run["step"] * 1e3
        worst["amb_ready_us"] = max(worst["amb_ready_us"], run["t_ready"] * 1e6)
        worst["amb_read_mv"] = max(worst["amb_read_mv"], abs(error) * 1e3)
        worst["amb_hold_mv"] = max(worst["amb_hold_mv"], abs(run["hold"]) * 1e3)
        worst["amb_step_mv"] = max(worst["amb_step_mv"], abs(run["step"]) * 1e3)
        if level == "8u":
            figures["amb_idd_8u_ua"] = run["idd"] * 1e6
    figures.update(worst)

    ramp = load("ramp")
    figures["amb_ramp_mv"] = abs(ramp["reading"] - zt_led) * 1e3
    late = load("late")
    figures["amb_ready_late_us"] = late["t_ready"] * 1e6
    figures["amb_read_late_mv"] = abs(late["reading"] - zt_led) * 1e3
    over = load("over")
    figures["amb_over_ready_us"] = over["t_ready"] * 1e6
    figures["amb_over_vout_mv"] = over["reading"] * 1e3
    figures["amb_over_excess_ua"] = (over["reading"] - zt_led) / (zt_led / LED_CURRENT) * 1e6
    return figures


# LOOP GAIN

def tian_loop_gain(v_x, v_y, i_probe):
    """Loop gain from the two Tian runs.

    v_x and v_y are the amplifier-side and load-side nodes of the probe's
    voltage source with 1 V injected, i_probe the current through that source
    with 1 A injected into the load side.
    """
    voltage_ratio = -v_x / v_y
    current_ratio = -i_probe / (i_probe + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase {phase[0]:.0f} deg at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return {
        "pm_deg": 180 + phase_at,
        "fc_mhz": crossover / 1e6,
        "t0_db": 20 * math.log10(magnitude[0]),
    }


def loop(columns):
    gain = tian_loop_gain(columns["v_x"], columns["v_y"], columns["i_probe"])
    return phase_margin(np.real(columns["frequency"]), gain)


# LINEARITY

def linearity(columns, span=8e-6):
    current = columns["scale"]
    vout = columns["vout"]
    if abs(current[0]) > 1e-3 * span or abs(current[-1] - span) > 1e-3 * span:
        raise MeasureError(f"sweep from {current[0]:g} to {current[-1]:g} A, not 0 to {span:g} A")
    slope, offset = np.polyfit(current, vout, 1)
    deviation = np.max(np.abs(vout - (slope * current + offset)))
    swing = abs(vout[-1] - vout[0])
    if swing <= 0:
        raise MeasureError("no output swing")
    return {"inl_pct": 100 * deviation / swing, "zdc_kohm": slope / 1e3}


# COMMAND LINE

BENCHES = {
    "wake": ("wake.txt", ["time", "vout", "vcm", "ready", "pwrup", "avdd", "fastchg", "prechg", "iph", "idd"], wake),
    "loop": ("loop.txt", ["frequency", "v_x", "v_y", "i_probe"], loop),
    "lin": ("lin.txt", ["vout"], linearity),
    "amb": (None, None, ambient),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a bench from its wrdata file")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    filename, names, measure = BENCHES[args.bench]
    try:
        if filename is None:
            figures = measure(args.dir)
        else:
            figures = measure(read_table(os.path.join(args.dir, filename), names))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
