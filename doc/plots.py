#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CONFIG = "signoff/jaspulsetia.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_hot"]


def run(bench):
    # signoff sim exits 1 on any missed row, such as read_tt away from tt, so
    # a missing data file is what fails here.
    subprocess.run(["signoff", "sim", CONFIG, bench], cwd=ROOT, stdout=subprocess.DEVNULL)


def table(bench, corner, filename, names):
    folder = os.path.join(ROOT, "build", "signoff", f"jaspulsetia.sim.{bench}", "spec", bench, corner)
    return measure.read_table(os.path.join(folder, filename), names)


def save(figure, name, out):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=90)
    plt.close(figure)


# WAKE-UP

def plot_wake(out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in CORNERS:
        data = table("tb_wake", corner, "wake.txt", ["time", "vout", "vcm", "ready"])
        figures = measure.wake(data)
        time = (data["time"] - data["time"][0]) * 1e6
        final = measure.window_mean(data["time"], data["vout"], data["time"][-1] - 1e-6)
        top.plot(time, data["vout"], label=f"{corner} ({figures['t_settle_us']:.2f} us)")
        bottom.plot(time, (data["vout"] - final) * 1e3, label=corner)
    top.set_ylabel("VOUT (V)")
    top.set_title("Wake-up from PWRUP at 0.2 us, 4 uA step, first CLK edge 5 ns after (extracted front end, tb_wake)", fontsize=9)
    top.legend(fontsize=8)
    bottom.axhspan(-4, 4, color="0.85")
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("VOUT - final (mV)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 3)
    save(figure, "wake.png", out)


# TRANSIMPEDANCE AND NOISE

def plot_ac(out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        data = table("tb_ac", corner, "zt.txt", ["frequency", "zt"])
        left.loglog(data["frequency"], data["zt"] / 1e3, label=corner)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("|Zt| (kOhm)")
    left.set_title("Transimpedance (extracted front end, tb_ac)")
    left.set_ylim(10, 200)
    left.legend(fontsize=8)
    for corner in ["tt", "ss_hot_lowrc"]:
        data = table("tb_noise", corner, "noise.txt", ["frequency", "in_spectrum"])
        right.loglog(data["frequency"], data["in_spectrum"] * 1e12, label=corner)
    right.axhline(0.8, color="k", linestyle=":", linewidth=1)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("input noise (pA/rtHz)")
    right.set_title("Input-referred noise (extracted front end, tb_noise)")
    right.legend(fontsize=8)
    save(figure, "ac_noise.png", out)


# SUPPLY REJECTION

def plot_psrr(out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = table("tb_psrr", corner, "psrr.txt", ["frequency", "psrr_db"])
        band = (data["frequency"] >= 1e3) & (data["frequency"] <= 1e6)
        axes.semilogx(data["frequency"][band], data["psrr_db"][band], label=corner)
    axes.set_xlim(1e3, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Rejection of AVDD ripple in VOUT - VCM (extracted front end, tb_psrr)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "psrr.png", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the benches")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--no-run", action="store_true", help="plot the last runs")
    args = parser.parse_args(argv)
    if not args.no_run:
        for bench in ["tb_wake", "tb_ac", "tb_noise", "tb_psrr"]:
            run(bench)
    plot_wake(args.out)
    plot_ac(args.out)
    plot_psrr(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
