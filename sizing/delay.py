#!/usr/bin/env python3

import argparse
import pathlib

import numpy as np

from common import CORNERS, NFET, PFET, UNIT, library, run_all, simulate, write_csv

LEVEL = 0.45
BAND = 1e-3
PROBE = 0.01
LOADS_PF = (10.0, 2.0)
FANOUTS = (1, 2, 4, 8)
EDGE = 50e-12


def deck(process, supply, temperature):
    lines = [
        "* switch and inverter delay",
        library(process),
        f".temp {temperature}",
        f"VDD vdd 0 {supply}",
        "",
        "* ON-RESISTANCE",
        "VSRC src 0 0",
        f"VPN dn src {PROBE}",
        f"VPP dp src {PROBE}",
        f"XRN dn vdd src 0 {NFET} {UNIT}",
        f"XRP dp 0 src vdd {PFET} {UNIT}",
        "",
        "* SWITCH INTO LOAD",
        f"VLEVEL level 0 {LEVEL}",
        f"VGN gn 0 pulse(0 {supply} 1n {EDGE} {EDGE} 1 2)",
        f"VGP gp 0 pulse({supply} 0 1n {EDGE} {EDGE} 1 2)",
    ]
    # A lone PMOS cannot pass 0.45 V (its threshold is near 1 V), so only the NMOS and
    # the CMOS pair are timed into the loads.
    for index, load in enumerate(LOADS_PF):
        lines += [
            f"XSN{index} level gn sn{index} 0 {NFET} {UNIT}",
            f"CSN{index} sn{index} 0 {load}p",
            f"XSCN{index} level gn sc{index} 0 {NFET} {UNIT}",
            f"XSCP{index} level gp sc{index} vdd {PFET} {UNIT}",
            f"CSC{index} sc{index} 0 {load}p",
        ]
    lines += ["", "* INVERTER INTO UNIT GATES",
              f"VIN in 0 pulse(0 {supply} 0.1n {EDGE} {EDGE} 10n 20n)"]
    for fanout in FANOUTS:
        lines += [f"XIN{fanout} inv{fanout} in 0 0 {NFET} {UNIT}",
                  f"XIP{fanout} inv{fanout} in vdd vdd {PFET} {UNIT}"]
        for copy in range(fanout):
            lines += [f"XLN{fanout}_{copy} load{fanout}_{copy} inv{fanout} 0 0 {NFET} {UNIT}",
                      f"XLP{fanout}_{copy} load{fanout}_{copy} inv{fanout} vdd vdd {PFET} {UNIT}"]
    switch_nodes = " ".join(f"v(sn{i}) v(sc{i})" for i in range(len(LOADS_PF)))
    inverter_nodes = " ".join(f"v(inv{fanout})" for fanout in FANOUTS)
    lines += [
        "",
        ".ic " + " ".join(f"v(sn{i})=0 v(sc{i})=0" for i in range(len(LOADS_PF))),
        ".control",
        "set num_threads=1",
        f"dc VSRC 0 {supply - PROBE} 0.01",
        "wrdata ron.txt i(VPN) i(VPP)",
        "tran 0.5n 1.5u uic",
        f"wrdata switch.txt {switch_nodes}",
        "tran 5p 20.1n",
        f"wrdata inverter.txt v(in) {inverter_nodes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def crossing(time, value, level, rising, start=0.0):
    """First time after start at which value crosses level in the given direction."""
    mask = time >= start
    time, value = time[mask], value[mask]
    above = value >= level if rising else value <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        return np.nan
    k = hits[0]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def settle_time(time, value, target, band):
    """Time after which value stays within band of target, or nan if it never settles."""
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if outside.size == 0 or outside[-1] == value.size - 1:
        return np.nan
    return time[outside[-1] + 1]


def tables(corner):
    process, supply, temperature = CORNERS[corner]
    data = simulate(deck(process, supply, temperature), ["ron.txt", "switch.txt", "inverter.txt"])

    sweep = data["ron.txt"]
    source = sweep[:, 0]
    if sweep.shape[1] != 4 or source.max() < supply - 2 * PROBE - 0.01:
        raise RuntimeError(f"{corner}: on-resistance sweep ended early")
    ron_n = PROBE / np.abs(sweep[:, 1])
    ron_p = PROBE / np.abs(sweep[:, 3])
    ron_rows = np.column_stack([source, ron_n / 1e3, ron_p / 1e3, 1 / (1 / ron_n + 1 / ron_p) / 1e3])

    # on-resistance at the settled level sets the final time constant
    at_level = {name: np.interp(LEVEL, source, ron) for name, ron in
                (("nfet", ron_n), ("pfet", ron_p), ("cmos", 1 / (1 / ron_n + 1 / ron_p)))}
    delay_rows = []
    switch = data["switch.txt"]
    time = switch[:, 0]
    for index, load in enumerate(LOADS_PF):
        for offset, name in enumerate(("nfet", "cmos")):
            column = 2 * (2 * index + offset) + 1
            settle = settle_time(time, switch[:, column], LEVEL, BAND) - 1e-9
            tau = at_level[name] * load * 1e-12
            delay_rows.append(["switch", name, f"{load:g} pF", tau * 1e9, settle * 1e9])

    inverter = data["inverter.txt"]
    time, stimulus = inverter[:, 0], inverter[:, 1]
    half = supply / 2
    rise_in = crossing(time, stimulus, half, True)
    fall_in = crossing(time, stimulus, half, False, rise_in)
    for position, fanout in enumerate(FANOUTS):
        output = inverter[:, 2 * position + 3]
        fall = crossing(time, output, half, False, rise_in) - rise_in
        rise = crossing(time, output, half, True, fall_in) - fall_in
        delay_rows.append(["inverter", "unit", f"fanout {fanout}", fall * 1e9, rise * 1e9])
    return ron_rows, delay_rows


def main():
    parser = argparse.ArgumentParser(description="switch on-resistance and delay tables of the unit devices")
    parser.add_argument("--out", default="build/tables", type=pathlib.Path)
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args()

    runs = {}
    for corner, setting in CORNERS.items():
        runs.setdefault(setting, corner)
    results = run_all(arguments.jobs, [(corner, lambda c=corner: tables(c)) for corner in runs.values()])

    # For a switch the two times are the time constant at 0.45 V and the time to 1 mV of it.
    # For an inverter they are the falling and rising delays at half supply.
    for corner, setting in CORNERS.items():
        ron_rows, delay_rows = results[runs[setting]]
        write_csv(arguments.out / f"ron_{corner}.csv",
                  ["vs_v", "ron_nfet_kohm", "ron_pfet_kohm", "ron_cmos_kohm"], ron_rows)
        write_csv(arguments.out / f"delay_{corner}.csv",
                  ["circuit", "device", "load", "first_ns", "second_ns"], delay_rows)
    print(f"delay tables written to {arguments.out}")


if __name__ == "__main__":
    main()
