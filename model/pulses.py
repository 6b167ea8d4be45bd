#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import jpt_model

T_WAKE = 0.2e-6
EDGE = 2e-9
CARDIAC_BAND = (0.5, 3.0)   # Hz
CHARGE = 1.602176634e-19

# MAINS CASES
AMBIENT_PEAK = 8e-6          # full-depth flicker from 0 to the top of the mode's range
FLICKERS = [100.0, 120.0]    # Hz, of 50 and 60 Hz mains
PULSE_RATES = [100.0, 99.0, 25.0, 24.3]  # Hz, on and beside submultiples of both flickers
RECORD = 30.0                # s of readings a case
DARK_DELAY = 10e-6           # PWRUP of the lit reading to PWRUP of the dark one, mode off
INPUT_RANGE = 8e-6           # linear photocurrent range of the datasheet
FLICKER_PHASE = 0.25         # cycles of flicker at the first pulse, mid-level and rising fastest


def photocurrents(count, period, i_led, modulation, heart_rate):
    """LED photocurrent of each pulse, with the cardiac modulation on it."""
    moments = np.arange(count) * period
    return i_led * (1 + modulation * np.sin(2 * math.pi * heart_rate * moments))


def worst(values, key=abs):
    """Index and value of the worst entry, the one with the largest key."""
    values = np.asarray(values)
    if values.size == 0:
        raise jpt_model.ModelError("no values to pick a worst from")
    index = int(np.argmax(key(values)))
    return index, float(values[index])


def play(params, currents, period, width, lead=0.0, i_dark=0.0, seed=1):
    """Read every pulse at READY and return per-pulse figures.

    The channel wakes lead ahead of each LED pulse. The noise is an estimate from the
    .noise figures behind the parameters, integrated from the pulse rate up, because
    ngspice devices make no noise in a transient.
    """
    t_sample = params.t_ready
    if t_sample > lead + width:
        raise jpt_model.ModelError(f"READY at {t_sample * 1e6:.2f} us comes after the LED is off at "
                                   f"{(lead + width) * 1e6:.2f} us")
    if lead + width >= period:
        raise jpt_model.ModelError("the LED pulse and the wake-up fill the whole period")

    every = max(1, round(10e-9 / jpt_model.step_time(params)))
    t_stop = T_WAKE + lead + width + 2e-6
    time, wave, _, _ = jpt_model.wake(params, currents, i_dark, T_WAKE, t_stop, EDGE, light=lead, every=every)
    t_pwrup = T_WAKE + EDGE / 2
    readings = np.array([np.interp(t_pwrup + t_sample, time, wave[:, pulse]) for pulse in range(len(currents))])

    # The light stays on to the end of the run, so the final value is the settled reading.
    finals = np.mean(wave[time >= time[-1] - 1e-6], axis=0)
    gain = abs(complex(jpt_model.transimpedance(params, 1.0)))
    noise = jpt_model.output_noise_rms(params, low=1 / period)
    rng = np.random.default_rng(seed)
    drawn = rng.normal(0.0, noise, len(currents))
    return {
        "reading": readings + drawn,
        "settle_error": readings - finals,
        "snr_db": 20 * np.log10(currents * gain / noise),
        "noise_rms": noise,
        "duty": (lead + width) / period,
    }


# AMBIENT

def ambient_light(moments, peak, flicker, start=0.0):
    """Ambient at each moment and its slope, flickering at full depth between 0 and peak, start
    cycles into its period at moment 0."""
    phase = 2 * math.pi * (flicker * np.asarray(moments, dtype=float) + start)
    return 0.5 * peak * (1 - np.cos(phase)), 0.5 * peak * 2 * math.pi * flicker * np.sin(phase)


def zt_power(params, low, high=None):
    """Integral of |Zt|^2 from low to high, in ohm^2 Hz, which turns a white current density into VOUT."""
    high = high or 100 * jpt_model.bandwidth(params)
    frequency = np.logspace(math.log10(low), math.log10(high), 4001)
    return float(np.trapezoid(np.abs(jpt_model.transimpedance(params, frequency)) ** 2, frequency))


def read_at(time, wave, moment):
    return np.array([np.interp(moment, time, wave[:, pulse]) for pulse in range(wave.shape[1])])


def play_ambient(params, currents, period, peak, flicker, mode, seed=1, dark_delay=DARK_DELAY, start=FLICKER_PHASE):
    """Readings of a pulse train under flickering ambient, with the mode on or off.

    With the mode on the block holds the ambient of each wake-up, and VOUT is read at the
    mode's READY. With it off the reading at READY carries the ambient, and a second wake-up
    dark_delay later with the LED off gives the dark reading that is subtracted. A lit reading
    above the linear range (INPUT_RANGE) counts as outside, although the model stays linear
    up to the output's high limit and plays it as if it were inside. Each reading
    carries the TIA's noise, the shot noise of its light and, with the mode on, the floor's and
    the source's thermal noise (taken as 4kT gm_eff) and the kT/C of the hold.
    """
    count = len(currents)
    moments = np.arange(count) * period
    level, slope = ambient_light(moments, peak, flicker, start)
    kelvin = params.temp + jpt_model.KELVIN
    power = zt_power(params, 1 / period)
    tia = jpt_model.output_noise_rms(params, low=1 / period)
    rng = np.random.default_rng(seed)
    t_pwrup = T_WAKE + EDGE / 2
    if mode:
        every = max(1, round(10e-9 / jpt_model.step_time(params)))
        t_stop = T_WAKE + params.t_ready_ambient + 0.1e-6
        time, wave, _, _ = jpt_model.ambient_wake(params, currents, level, slope, T_WAKE, t_stop, every=every)
        reading = read_at(time, wave, t_pwrup + params.t_ready_ambient)
        ambient = params.ambient
        gm = jpt_model.source_gm(params, level + jpt_model.floor_current(params))
        density = 2 * CHARGE * (level + currents) + 4 * jpt_model.BOLTZMANN * kelvin * (gm + 1 / ambient.r_floor)
        held = gm * math.sqrt(jpt_model.BOLTZMANN * kelvin / ambient.c_hold) * params.rf
        noise = np.sqrt(tia ** 2 + density * power + held ** 2)
        outside = np.zeros(count, dtype=bool)
    else:
        every = max(1, round(10e-9 / jpt_model.step_time(params)))
        t_stop = T_WAKE + params.t_ready + 0.1e-6
        dark_level, dark_slope = ambient_light(moments + dark_delay, peak, flicker, start)
        time, wave, _, _ = jpt_model.wake(params, np.concatenate([currents, np.zeros(count)]),
                                          np.concatenate([level, dark_level]), T_WAKE, t_stop, EDGE, every=every,
                                          ramp=np.concatenate([slope, dark_slope]))
        both = read_at(time, wave, t_pwrup + params.t_ready)
        reading = both[:count] - both[count:]
        lit = level + slope * params.t_ready + currents
        density = 2 * CHARGE * (lit + dark_level)
        noise = np.sqrt(2 * tia ** 2 + density * power)
        outside = (lit > INPUT_RANGE) | (params.vcm + lit * params.rf > params.vout_high)
    return {"reading": reading + rng.normal(0.0, 1.0, count) * noise, "noise_rms": float(np.median(noise)),
            "outside_pct": 100 * float(np.mean(outside))}


def mains_cases(params, record=RECORD, current=4e-6, modulation=0.01, heart_rate=1.2, seed=1):
    """Cardiac SNR at every pulse rate and flicker, with the mode on and off, and with no ambient."""
    rows = []
    for rate in PULSE_RATES:
        period = 1 / rate
        count = int(round(record * rate))
        currents = photocurrents(count, period, current, modulation, heart_rate)
        for flicker in [0.0] + FLICKERS:
            peak = AMBIENT_PEAK if flicker else 0.0
            for mode in [False, True]:
                played = play_ambient(params, currents, period, peak, flicker, mode, seed)
                heart = cardiac(played["reading"], period)
                alias = abs(flicker - rate * round(flicker / rate))
                rows.append({"rate_hz": rate, "flicker_hz": flicker, "mode": int(mode), "alias_hz": alias,
                             "noise_rms_uv": played["noise_rms"] * 1e6, "outside_pct": played["outside_pct"],
                             "cardiac_rate_hz": heart["rate_hz"], "cardiac_amplitude_uv": heart["amplitude"] * 1e6,
                             "cardiac_snr_db": heart["snr_db"], "cardiac_snr_band_db": heart["snr_band_db"]})
    return rows


def plot_cases(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rates = sorted({row["rate_hz"] for row in rows}, reverse=True)
    groups = [(0.0, 1, "no ambient"), (100.0, 0, "100 Hz, mode off"), (100.0, 1, "100 Hz, mode on"),
              (120.0, 0, "120 Hz, mode off"), (120.0, 1, "120 Hz, mode on")]
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=90)
    width = 0.8 / len(groups)
    for index, (flicker, mode, label) in enumerate(groups):
        values = [next(row["cardiac_snr_band_db"] for row in rows
                       if row["rate_hz"] == rate and row["flicker_hz"] == flicker and row["mode"] == mode)
                  for rate in rates]
        axes.bar(np.arange(len(rates)) + (index - 2) * width, values, width, label=label)
    axes.set_xticks(np.arange(len(rates)), [f"{rate:g} Hz" for rate in rates])
    axes.set_xlabel("pulse rate")
    axes.set_ylabel("cardiac SNR, 0.5 to 3 Hz (dB)")
    axes.set_ylim(0, 45)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def cardiac(readings, period, band=CARDIAC_BAND):
    """Heart rate, amplitude and SNR of the cardiac component of a sequence of readings.

    A sine of every rate in the band, on a grid of a tenth of the record's frequency
    resolution, is fitted by least squares with an offset, and the rate whose fit takes the
    most power is kept. The cardiac power is half the square of that amplitude. The noise is
    what the fit leaves: snr_db compares with its whole mean square, one reading at a time,
    and snr_band_db with the part of its periodogram inside the band.
    """
    try:
        readings = np.asarray(readings, dtype=float)
    except (TypeError, ValueError):
        raise jpt_model.ModelError("the readings are not numbers") from None
    if readings.ndim != 1 or not np.all(np.isfinite(readings)):
        raise jpt_model.ModelError("the readings must be one row of finite numbers")
    if not period > 0 or not 0 < band[0] < band[1] < 0.5 / period:
        raise jpt_model.ModelError(f"the band {band[0]:g} to {band[1]:g} Hz must lie below half the pulse rate")
    length = len(readings) * period
    if length < 2 / band[0]:
        raise jpt_model.ModelError(f"{length:g} s of readings hold fewer than two cycles at {band[0]:g} Hz")

    moments = np.arange(len(readings)) * period
    best = None
    for rate in np.arange(band[0], band[1], 0.1 / length):
        basis = np.column_stack([np.ones_like(moments), np.cos(2 * math.pi * rate * moments),
                                 np.sin(2 * math.pi * rate * moments)])
        weights, *_ = np.linalg.lstsq(basis, readings, rcond=None)
        residual = readings - basis @ weights
        power = float(np.sum((basis[:, 1:] @ weights[1:]) ** 2)) / len(readings)
        if best is None or power > best[1]:
            best = (rate, power, float(np.hypot(weights[1], weights[2])), residual)
    rate, _, amplitude, residual = best

    # noise inside the band, from the one-sided periodogram of the residual
    spectrum = np.abs(np.fft.rfft(residual)) ** 2 / len(residual) ** 2
    spectrum[1:] *= 2
    frequency = np.fft.rfftfreq(len(residual), period)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    signal = amplitude ** 2 / 2
    noise = float(np.mean(residual ** 2))
    in_band = float(np.sum(spectrum[inside]))
    if noise <= 0 or in_band <= 0:
        raise jpt_model.ModelError("the readings leave no noise beside the cardiac fit")
    return {"rate_hz": rate, "amplitude": amplitude, "snr_db": 10 * math.log10(signal / noise),
            "snr_band_db": 10 * math.log10(signal / in_band)}


def summary(played, period):
    low_index, low = worst(played["snr_db"], key=lambda values: -values)
    error_index, error = worst(played["settle_error"])
    heart = cardiac(played["reading"], period)
    return {
        "pulses": len(played["snr_db"]),
        "noise_rms_uv": played["noise_rms"] * 1e6,
        "snr_min_db": low,
        "snr_min_pulse": low_index,
        "snr_median_db": float(np.median(played["snr_db"])),
        "snr_max_db": float(np.max(played["snr_db"])),
        "settle_error_worst_mv": error * 1e3,
        "settle_error_worst_pulse": error_index,
        "awake_duty_pct": 100 * played["duty"],
        "cardiac_rate_hz": heart["rate_hz"],
        "cardiac_amplitude_uv": heart["amplitude"] * 1e6,
        "cardiac_snr_db": heart["snr_db"],
        "cardiac_snr_band_db": heart["snr_band_db"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="plays an LED pulse train through the front-end model")
    parser.add_argument("params", help="JSON file of parameters, as tb_model writes it")
    parser.add_argument("--pulses", type=int, default=1000)
    parser.add_argument("--period", type=float, default=10e-3, help="s between pulses")
    parser.add_argument("--width", type=float, default=5e-6, help="s of LED light a pulse")
    parser.add_argument("--lead", type=float, default=0.0, help="s from PWRUP to the LED")
    parser.add_argument("--current", type=float, default=4e-6, help="A of LED photocurrent")
    parser.add_argument("--ambient", type=float, default=0.0, help="A of photocurrent before and between pulses")
    parser.add_argument("--modulation", type=float, default=0.01, help="cardiac share of the LED photocurrent")
    parser.add_argument("--heart-rate", type=float, default=1.2, help="Hz")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mains", action="store_true",
                        help="play 8 uA of flickering ambient at every pulse rate and flicker, mode on and off")
    parser.add_argument("--plot", help="PNG of the cardiac SNR of the mains cases")
    args = parser.parse_args(argv)
    if args.mains:
        try:
            rows = mains_cases(jpt_model.load(args.params), current=args.current, modulation=args.modulation,
                               heart_rate=args.heart_rate, seed=args.seed)
        except jpt_model.ModelError as error:
            print(f"pulses: {error}", file=sys.stderr)
            return 1
        print("noise is an estimate from .noise figures, not from the transient", file=sys.stderr)
        print(" ".join(rows[0]))
        for row in rows:
            print(" ".join(f"{value:.6g}" for value in row.values()))
        if args.plot:
            plot_cases(rows, args.plot)
        return 0
    try:
        if args.pulses < 1:
            raise jpt_model.ModelError("at least one pulse is needed")
        params = jpt_model.load(args.params)
        currents = photocurrents(args.pulses, args.period, args.current, args.modulation, args.heart_rate)
        played = play(params, currents, args.period, args.width, args.lead, args.ambient, args.seed)
        figures = summary(played, args.period)
    except jpt_model.ModelError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    print("noise is an estimate from .noise figures, not from the transient", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
