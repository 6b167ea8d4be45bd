#!/usr/bin/env python3

import argparse
import pathlib

import numpy as np

from common import CORNERS, NFET, PFET, UNIT, library, run_all, simulate, write_csv

VDS = 0.5
STEP = 0.01
WIDTH_UM = 2.0


def deck(device, process, supply, temperature):
    # The PMOS is run with its source at ground and negative gate and drain, so both
    # devices share one deck and every value below is a magnitude.
    sign = -1 if device == PFET else 1
    instance = f"m.xm1.m{device}"
    saved = " ".join(f"@{instance}[{name}]" for name in ("id", "gm", "gds", "cgg", "vdsat"))
    return f"""* gm/ID sweep
{library(process)}
.temp {temperature}
VD drain 0 {sign * VDS}
VG gate 0 0
XM1 drain gate 0 0 {device} {UNIT}
.control
set num_threads=1
save {saved}
dc VG 0 {sign * supply} {sign * STEP}
wrdata sweep.txt {saved}
.endc
.end
"""


def table(device, corner):
    process, supply, temperature = CORNERS[corner]
    columns = simulate(deck(device, process, supply, temperature), ["sweep.txt"])["sweep.txt"]

    # wrdata repeats the sweep value before every vector
    vgs = np.abs(columns[:, 0])
    if columns.shape[1] != 10 or vgs.max() < supply - 2 * STEP:
        raise RuntimeError(f"{device} {corner}: sweep ended early at {vgs.max():.2f} V")
    current, gm, gds, cgg, vdsat = (np.abs(columns[:, 2 * k + 1]) for k in range(5))
    keep = current > 1e-12
    if keep.sum() < 10:
        raise RuntimeError(f"{device} {corner}: no conducting points")
    rows = np.column_stack([
        vgs[keep],
        current[keep] * 1e6,
        gm[keep] / current[keep],
        current[keep] / WIDTH_UM * 1e6,
        gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]) / 1e6,
        vdsat[keep],
    ])
    return rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the unit nfet_01v8 and pfet_01v8")
    parser.add_argument("--out", default="build/tables", type=pathlib.Path)
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args()

    # ss_hot and ss_hot_lowrc differ only in passives, so one run serves both
    runs = {}
    for corner, setting in CORNERS.items():
        runs.setdefault(setting, corner)
    tasks = []
    for setting, corner in runs.items():
        for device in (NFET, PFET):
            tasks.append(((device, corner), lambda d=device, c=corner: table(d, c)))
    results = run_all(arguments.jobs, tasks)

    header = ["vgs_v", "id_ua", "gm_id_per_v", "id_w_ua_um", "gm_gds", "ft_mhz", "vdsat_v"]
    for corner, setting in CORNERS.items():
        for device, short in ((NFET, "nfet"), (PFET, "pfet")):
            rows = results[(device, runs[setting])]
            write_csv(arguments.out / f"gmid_{short}_{corner}.csv", header, rows)
    print(f"gm/ID tables written to {arguments.out}")


if __name__ == "__main__":
    main()
