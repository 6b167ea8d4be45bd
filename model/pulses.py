#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import jpt_model

T_WAKE = 0.2e-6
EDGE = 2e-9
CARDIAC_BAND = (0.5, 3.0)   # Hz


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
    args = parser.parse_args(argv)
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
