#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

import jpt_core_layout as core
from jpt_core_layout import (CAP_PITCH, CAP_SIDE, MET3, MET4, NWELL, PSDM, RES_PITCH, ROW_GAP, STAGGER, UNIT,
                             VIA3, WELL_MARGIN, Block, Router, box, dummy_cell, mim_cell, resistor_cell, square,
                             unit_cell, write_layout)
from jpt_vcm_layout import Column, chain, column, label, mim_array, place_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent

PORTS = ("AVDD", "AVSS", "IBP_1U", "AMB_MODE", "AMB_SAMPLE", "FASTCHG", "VIN", "VOUT", "HOLD")
# HOLD runs last, beside the static VCP, because the servo output beside it
# fell by up to 1.3 V after the hold and pulled the held gate through the
# spines' coupling, by 7 mV at VOUT in the dark.
NEAR_SPINES = ("VCP", "HOLD")  # last spines, next to the rows
LVTN = (125, 44)

# Both strings of each matched pair centre on the dummy in the middle of their
# array, which a linear gradient along the column then cannot unbalance.
PAIR_ORDER = "----AB-BA----"  # RDA (A) and RDB (B)
SOURCE_ORDER = "SRRSSR-RSSRRS"  # RS (S) and RREP (R)
CAP_COLUMNS = 4
CAP_GAP = 3.0  # n-well to the bottom plates
PLATE_SPACE = 3.0  # between the two bottom plates
MIDDLE = ("middle", "AVSS", "AVSS")  # dummy between the two strings


def read_devices():
    devices = {}
    for line in (ROOT / "design" / "jpt_amb.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.":
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        index = words.index(model)
        params = dict(word.split("=") for word in words[index + 1:])
        devices[words[0][1:]] = {"model": model, "nets": words[1:index], "m": int(params.get("m", 1))}
    return devices


# RESISTOR ARRAYS
def matched(devices, order, prefixes):
    """Units of two chains in the order given by letters, '-' for a dummy tied to AVSS at both ends."""
    pools = {letter: chain(devices, prefix)[2] for letter, prefix in prefixes.items()}
    slots = [MIDDLE if letter == "-" else pools[letter].pop(0) for letter in order]
    if any(pools.values()):
        raise SystemExit(f"units left out of {order}")
    return slots


# TRANSISTOR ROWS
def placement(devices):
    """Blocks of one or two rows, bottom to top, each unit by device name."""
    def units(*names):
        return [name for name in names for _ in range(devices[name]["m"])]

    def abba(first, second, groups):
        return [first, second, second, first] * groups

    logic = ("MMODE", "MSMP", "MON", "MOFF", "MNULL", "MPRS")

    def logic_units(kind):
        return [name for name in devices if name.startswith(logic) and devices[name]["model"].endswith(kind)]

    fold = units("MN2D")[:1] + abba("MSKA", "MSKB", 5) + units("MN2D")[1:] + units("MCPS", "MBN", "MN2O")
    cascode = abba("MCNA", "MCNB", 3) + units("MCND", "MCNO", "MFLS", "MSRCS", "MREPS", "MREPN", "MRSN", "MPSN", "MPSD",
                                            "MHN", "MHDN", "MNLN")
    nmos = [[logic_units("nfet_01v8") + units("MIBN", "MIBD")], [fold, cascode]]

    pair = abba("MINA", "MINB", 1)
    loads = units("MTAIL")[:4] + abba("MLPA", "MLPB", 3) + units("MTAIL")[4:]
    stack = abba("MCPA", "MCPB", 3) + logic_units("pfet_01v8") + units("MIBP")
    source = abba("MSRC", "MREP", 8)
    switches = units("MHP", "MHDP", "MHOFF", "MPSP", "MRSP", "MNLP", "MBP", "MBPU", "MN2S", "MCNS", "MCPD", "MCPO")
    pmos = [[pair], [loads, stack], [source], [switches]]

    placed = [name for block in nmos + pmos for row in block for name in row]
    for name, device in devices.items():
        if "fet" in device["model"] and placed.count(name) != device["m"]:
            raise SystemExit(f"{name}: {placed.count(name)} units placed, m={device['m']}")
    return nmos, pmos


def lvt_cell():
    cell = unit_cell("UNIT_PMOS_LVT", PSDM)
    box(cell, LVTN, -0.2, -0.4, UNIT + 0.2, 1.8)
    return cell


def build(out):
    devices = read_devices()
    library = gdstk.Library("JPT_AMB", unit=1e-6, precision=5e-9)
    cells = {
        "UNIT_NMOS": unit_cell("UNIT_NMOS", core.NSDM),
        "UNIT_PMOS": unit_cell("UNIT_PMOS", PSDM),
        "UNIT_PMOS_LVT": lvt_cell(),
        "DUMMY_POLY": dummy_cell(),
        "RES_HIGH_PO": resistor_cell(),
        "CAP_MIM": mim_cell(),
    }
    top = gdstk.Cell("JPT_AMB")

    # SPINES
    nets = list(PORTS)
    for device in devices.values():
        if "res_high_po" not in device["model"]:
            nets += [net for net in device["nets"] if net not in nets]
    nets = [net for net in nets if net not in NEAR_SPINES] + list(NEAR_SPINES)
    router = Router(top, nets)
    x0 = router.right + 4.0

    # RESISTOR COLUMNS
    # The servo pair's degeneration stands with one cascode bias chain in the
    # first column, the source and its replica with the null path in the
    # second, the other cascode bias chain in the third and the floor resistor
    # in the fourth.
    y0 = 1.0
    columns = [
        Column(column(matched(devices, PAIR_ORDER, {"A": "RDA", "B": "RDB"}), chain(devices, "RCN")[2]), y0),
        Column(column(matched(devices, SOURCE_ORDER, {"S": "RS", "R": "RREP"}), chain(devices, "RN")[2]), y0),
        Column(column(chain(devices, "RCP")[2]), y0),
        Column(column(chain(devices, "RFL")[2]), y0),
    ]
    placed = {slot[0] for col in columns for slot in col.slots if isinstance(slot, tuple)}
    missing = [name for name, d in devices.items() if "res_high_po" in d["model"] and name not in placed]
    if missing:
        raise SystemExit(f"resistors not placed: {missing}")
    band_top, _, _ = place_columns(top, router, columns, nets, cells["RES_HIGH_PO"], x0, y0)

    # TRANSISTOR ROWS
    nmos_rows, pmos_rows = placement(devices)
    lvt = {**cells, "UNIT_PMOS": cells["UNIT_PMOS_LVT"]}
    cursor = band_top + 0.39 + WELL_MARGIN
    rows_bottom = cursor
    regions = []
    for well, groups in (("none", nmos_rows), ("AVDD", pmos_rows)):
        for group in groups:
            block = Block(devices, well, group)
            y = cursor - block.low
            if regions and regions[-1][0] != well:
                y = max(y, regions[-1][2] - block.outer[0])
            if not regions or regions[-1][0] != well:
                regions.append([well, y + block.outer[0], y + block.outer[1], 0])
            region = regions[-1]
            region[2] = max(region[2], y + block.outer[1])
            region[3] = max([region[3]] + [len(names) for names in group])
            low_threshold = all(devices[name]["model"].endswith("_lvt") for name in group[0])
            block.draw(top, router, lvt if low_threshold else cells, x0, y)
            cursor = y + block.high + ROW_GAP
    length = max(region[3] for region in regions)
    for well, bottom, upper, count in regions:
        if well != "none":
            box(top, NWELL, x0 + 0.135 - WELL_MARGIN, bottom, x0 + STAGGER + count * UNIT - 0.135 + WELL_MARGIN, upper)

    # MIM ARRAYS
    # The arrays stand beside the rows, the hold capacitor on its own met3
    # bottom plate on AVDD with HOLD on the top plates, and the share capacitor
    # above it on a plate on AVSS. Both plates reach their spines on met4
    # straps over the rows, which carry no met4 of their own.
    cap_x = x0 + STAGGER + length * UNIT + WELL_MARGIN + CAP_GAP
    plate_right = cap_x + CAP_PITCH * (CAP_COLUMNS - 1) + CAP_SIDE + 0.2
    y = rows_bottom
    for cap in sorted((d for d in devices.values() if "cap_mim" in d["model"]), key=lambda d: d["nets"][1] != "AVDD"):
        heights = mim_array(top, cells["CAP_MIM"], cap["m"], cap_x, y + 0.2, CAP_COLUMNS)
        upper = heights[-1] + CAP_SIDE + 0.2
        box(top, MET3, cap_x - 2.0, y, plate_right, upper)
        for net, strap_y, end in ((cap["nets"][0], heights[len(heights) // 2] + 5.0, cap_x + 0.5),
                                  (cap["nets"][1], heights[0] + 5.0, cap_x - 1.0)):
            spine = router.spine_x[net]
            box(top, MET4, spine - 0.3, strap_y - 0.3, end, strap_y + 0.3)
            square(top, VIA3, spine, strap_y, 0.2)
            router.taps[net].append(strap_y)
        for k in range(3):
            square(top, VIA3, cap_x - 1.0, heights[0] + 4.0 + k, 0.2)
        box(top, MET4, cap_x - 1.3, heights[0] + 3.7, cap_x - 0.7, heights[0] + 6.3)
        y = upper + PLATE_SPACE

    # PORTS
    router.finish()
    for net in PORTS:
        if net not in core.PORTS:
            ys = router.taps[net]
            label(top, net, router.spine_x[net], (min(ys) + max(ys)) / 2)

    return write_layout(library, top, cells.values(), out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/layout/JPT_AMB.gds")
    args = parser.parse_args()
    width, height = build(args.out)
    print(f"JPT_AMB {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
