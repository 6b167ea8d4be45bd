#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

from jpt_core_layout import (CAP_PITCH, CAP_SIDE, LI, LICON, MCON, MET1, MET2, MET3, MET3_PIN, MET4, PSDM,
                             RES_PITCH, TAP, VIA1, VIA2, VIA3, box, mim_cell, resistor_cell, square, write_layout)

ROOT = pathlib.Path(__file__).resolve().parent.parent

CAP_COLUMNS = 5
HEAD = (20.695, 22.8)  # met1 of a contact head, from the unit's centre
HEAD_VIA = (21.5, 22.0)
RES_HALF = 23.03  # rpm half length
RING_GAP = 1.2  # rpm or plate to the guard ring's implant
STRAP = 2.0  # port strap width

# Other met3 must stay 1.2 um from the bottom plate and 1.34 um from capm
# (Magic's capm.11), even on the plate's own net, unless it joins the plate
# without a notch.
PLATE_GAP = 1.5


def read_fb():
    """The Rf string in order, and the MIM count with its top plate net, from the schematic."""
    string, cap = [], None
    for line in (ROOT / "design" / "jpt_fb.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        if "res_high_po" in line and words[1:3] != ["AVSS", "AVSS"]:
            string.append(words[1:3])
        elif "cap_mim" in line:
            cap = {"top": words[1], "bottom": words[2], "m": int(params["m"])}
    for first, second in zip(string, string[1:]):
        if first[1] != second[0]:
            raise SystemExit(f"Rf string broken between {first} and {second}")
    return string, cap


def vias(cell, layer, side, x, y, columns, rows, pitch):
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, x + pitch * (i - (columns - 1) / 2), y + pitch * (j - (rows - 1) / 2), side)


def tap_bar(cell, x0, y0, x1, y1):
    """Ptap bar along x or y, contacted to met1 away from its ends."""
    along_x = x1 - x0 > y1 - y0
    box(cell, TAP, x0 - 0.265, y0 - 0.265, x1 + 0.265, y1 + 0.265)
    box(cell, PSDM, x0 - 0.39, y0 - 0.39, x1 + 0.39, y1 + 0.39)
    box(cell, LI, x0 - 0.165, y0 - 0.165, x1 + 0.165, y1 + 0.165)
    box(cell, MET1, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 1.2) / 0.74) + 1
    start = (length - 0.74 * (count - 1)) / 2
    for i in range(count):
        x, y = (x0 + start + 0.74 * i, y0) if along_x else (x0, y0 + start + 0.74 * i)
        square(cell, LICON, x, y, 0.17)
        square(cell, MCON, x, y, 0.17)


def label(cell, net, x0, y0, x1, y1):
    box(cell, MET3_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=MET3_PIN[0], texttype=MET3_PIN[1]))


def build(out):
    string, cap = read_fb()
    if (cap["top"], cap["bottom"]) != (string[0][0], string[-1][1]):
        raise SystemExit("Cf must sit across the Rf string")
    library = gdstk.Library("JPT_FB", unit=1e-6, precision=5e-9)
    resistor, mim = resistor_cell(), mim_cell()
    top = gdstk.Cell("JPT_FB")

    # MIM ARRAY
    # The schematic puts the met4 top plates on VIN and the met3 bottom plate on
    # VOUT, so the plate's capacitance to substrate loads the OTA output and not
    # the photodiode node.
    rows = -(-cap["m"] // CAP_COLUMNS)
    cap_x, cap_y = 0.5, 3.0
    width = CAP_PITCH * (CAP_COLUMNS - 1) + CAP_SIDE
    height = CAP_PITCH * (rows - 1) + CAP_SIDE
    for i in range(cap["m"]):
        top.add(gdstk.Reference(mim, (cap_x + CAP_PITCH * (i % CAP_COLUMNS), cap_y + CAP_PITCH * (i // CAP_COLUMNS))))
    plate = cap_x + width + 0.2
    box(top, MET3, cap_x - 0.2, cap_y - 0.2, plate, cap_y + height + 0.2)
    for j in range(rows):
        y = cap_y + CAP_PITCH * j
        for i in range(min(CAP_COLUMNS, cap["m"] - CAP_COLUMNS * j) - 1):
            x = cap_x + CAP_PITCH * i + CAP_SIDE - 0.2
            box(top, MET4, x, y + 4.0, x + CAP_PITCH - CAP_SIDE + 0.4, y + 6.0)
        if j:
            box(top, MET4, cap_x + 4.0, y - CAP_PITCH + CAP_SIDE - 0.2, cap_x + 6.0, y + 0.2)

    # RF ROW
    # One dummy at each end, so every string unit has a neighbour at the same
    # pitch. They are not in the schematic, because LVS drops a resistor with
    # both ends on one net.
    units = len(string) + 2
    ring_left = plate + 4.5
    res_x = round(ring_left + 0.39 + RING_GAP + RES_HALF, 1)
    res_y = [cap_y + height / 2 + RES_PITCH * (k - (units - 1) / 2) for k in range(units)]
    for y in res_y:
        top.add(gdstk.Reference(resistor, (res_x, y)))

    def head(k, side):
        left, right = sorted((res_x + side * HEAD[0], res_x + side * HEAD[1]))
        return left, right, res_y[k]

    # string straps, alternating sides
    for k in range(1, len(string)):
        x0, x1, y = head(k, 1 if k % 2 else -1)
        box(top, MET1, x0, y, x1, res_y[k + 1])

    # GUARD RING
    ring_right = res_x + RES_HALF + RING_GAP + 0.39
    ring_bottom = res_y[0] - 2.5
    ring_top = res_y[-1] + 2.5
    tap_bar(top, ring_left, ring_bottom, ring_right, ring_bottom)
    tap_bar(top, ring_left, ring_top, ring_right, ring_top)
    tap_bar(top, ring_left, ring_bottom, ring_left, ring_top)
    tap_bar(top, ring_right, ring_bottom, ring_right, ring_top)

    # dummies to the ring
    for k, ring_y in ((0, ring_bottom), (units - 1, ring_top)):
        for side in (-1, 1):
            x0, x1, y = head(k, side)
            box(top, MET1, x0, min(y, ring_y), x1, max(y, ring_y))

    # AVSS
    box(top, MET2, ring_right - 0.3, ring_bottom, ring_right + 0.3, ring_top)
    box(top, MET3, ring_right - 0.5, ring_bottom - 0.39, ring_right + 0.5, ring_top + 0.39)
    for y in res_y:
        square(top, VIA1, ring_right, y, 0.15)
        square(top, VIA2, ring_right, y + RES_PITCH / 2, 0.2)
    label(top, "AVSS", ring_right - 0.5, res_y[units // 2] - 1.0, ring_right + 0.5, res_y[units // 2] + 1.0)

    # PORT STRAPS
    # VIN leaves the top plates on met4 at the first unit's height, and VOUT
    # leaves the bottom plate on met3 at the last unit's. Their straps then run
    # to opposite edges, so the two nets never run side by side.
    strap = (plate + PLATE_GAP, plate + PLATE_GAP + STRAP)
    bottom_edge, top_edge = ring_bottom - 0.39, ring_top + 0.39

    def drop(k, y):
        x0, x1, _ = head(k, -1)
        box(top, MET2, strap[0] + 1.0, y - 0.5, x1 - 0.2, y + 0.5)
        for x in HEAD_VIA:
            vias(top, VIA1, 0.15, res_x - x, y, 1, 2, 0.5)
        vias(top, VIA2, 0.2, strap[0] + 1.5, y, 2, 2, 0.4)

    vin_y = res_y[1]
    box(top, MET4, cap_x + CAP_PITCH * (CAP_COLUMNS - 1) + 5.0, vin_y - 1.0, strap[0] + 1.0, vin_y + 1.0)
    box(top, MET3, strap[0], bottom_edge, strap[1], vin_y + 1.0)
    vias(top, VIA3, 0.2, strap[0] + 0.5, vin_y, 2, 2, 0.4)
    drop(1, vin_y)
    label(top, string[0][0], strap[0], bottom_edge, strap[1], bottom_edge + 2.0)

    vout_y = res_y[-2]
    box(top, MET3, plate - 0.5, vout_y - 1.0, strap[1], cap_y + height + 0.2)
    box(top, MET3, strap[0], vout_y - 1.0, strap[1], top_edge)
    drop(units - 2, vout_y)
    label(top, string[-1][1], strap[0], top_edge - 2.0, strap[1], top_edge)

    return write_layout(library, top, (resistor, mim), out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/layout/JPT_FB.gds")
    args = parser.parse_args()
    width, height = build(args.out)
    print(f"JPT_FB {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
