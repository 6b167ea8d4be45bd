#!/usr/bin/env python3
import argparse
import datetime
import os
import pathlib
import re
import subprocess
import tempfile

import gdstk

from jpt_core_layout import BOUNDARY, MET3, MET3_PIN, MET4, VIA3, box, square

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

BLOCKS = ("JPT_VCM", "JPT_CORE", "JPT_AMB", "JPT_FB")  # bottom to top
GAP = 10.0  # between blocks, and the routing row above JPT_FB
TRUNK_PITCH = 2.0
TRUNK_WIDTH = 0.4
STUB_WIDTH = 0.4
STUB_PITCH = 0.8
CHANNEL_MARGIN = 2.0  # trunks to the blocks' left edge
PIN_DEPTH = 2.0  # top-level pins at the bottom edge

# Each net of JPT_TOP and the blocks' pins that it joins, in trunk order from
# the blocks outwards. AVSS and AVDD shield VIN from VOUT and VOUT from VCM,
# and the logic runs farthest out. PWRUP_N runs from the core's inverter to
# JPT_VCM and has no pin of its own.
NETS = {
    "VIN": ("JPT_VCM", "JPT_CORE", "JPT_AMB", "JPT_FB"),
    "AVSS": ("JPT_VCM", "JPT_CORE", "JPT_AMB", "JPT_FB"),
    "VOUT": ("JPT_CORE", "JPT_AMB", "JPT_FB"),
    "AVDD": ("JPT_VCM", "JPT_CORE", "JPT_AMB"),
    "VCM": ("JPT_VCM", "JPT_CORE"),
    "IBP_1U": ("JPT_VCM", "JPT_CORE", "JPT_AMB"),
    "PWRUP_N": ("JPT_VCM", "JPT_CORE"),
    "PWRUP": ("JPT_VCM", "JPT_CORE"),
    "FASTCHG": ("JPT_VCM", "JPT_AMB"),
    "PRECHG": ("JPT_VCM",),
    "AMB_MODE": ("JPT_AMB",),
    "AMB_SAMPLE": ("JPT_AMB",),
}
PORTS = ("AVDD", "AVSS", "IBP_1U", "PWRUP", "FASTCHG", "PRECHG", "AMB_MODE", "AMB_SAMPLE", "VIN", "VCM", "VOUT")
WIRE_LOADS = ("VIN", "VOUT", "VCM", "IBP_1U", "PWRUP_N", "AMB_MODE", "AMB_SAMPLE")


def read_block(path, prefix):
    """Top cell of a block's GDS with its sub-cells renamed, its pins and met4."""
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    for cell in library.cells:
        if cell is not top:
            cell.name = f"{prefix}_{cell.name}"
    pins = {}
    spines = [polygon.bounding_box() for polygon in top.get_polygons(layer=MET3[0], datatype=MET3[1], depth=0)]
    for label in top.labels:
        if (label.layer, label.texttype) != MET3_PIN:
            continue
        x, y = label.origin
        under = [bb for bb in spines if bb[0][0] <= x <= bb[1][0] and bb[0][1] <= y <= bb[1][1]]
        if not under:
            raise SystemExit(f"{top.name}: pin {label.text} has no met3 under its label")
        narrow = min(under, key=lambda bb: bb[1][0] - bb[0][0])
        pins[label.text] = {"x": x, "y": y, "low": narrow[0][1], "high": narrow[1][1]}
    met4 = [polygon.bounding_box() for polygon in top.get_polygons(layer=MET4[0], datatype=MET4[1])]
    return library, top, pins, met4


def clear_of(met4, x0, x1, y, margin=0.5):
    half = STUB_WIDTH / 2 + margin
    return not any(bb[0][0] - half < x1 and bb[1][0] + half > x0 and bb[0][1] - half < y and bb[1][1] + half > y
                   for bb in met4)


def via(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pick_stub(pin, met4, taken):
    """A free row for a met4 stub from the trunk to the pin's spine, nearest the label."""
    for step in range(400):
        for sign in (1, -1):
            y = pin["y"] + sign * step * 0.1
            if not pin["low"] + 0.3 <= y <= pin["high"] - 0.3:
                continue
            if any(abs(y - other) < STUB_PITCH for other in taken):
                continue
            if clear_of(met4, -1e9, pin["x"] + 0.5, y):
                taken.append(y)
                return y
    raise SystemExit(f"no free stub row for a pin at {pin['x']}, {pin['y']}")


def build(out, wires_out):
    blocks, heights = {}, {}
    top = gdstk.Cell("JPT_TOP")
    wires = gdstk.Cell("JPT_TOP_WIRES")
    library = gdstk.Library("JPT_TOP", unit=1e-6, precision=5e-9)
    for name in BLOCKS:
        block_library, cell, pins, met4 = read_block(ROOT / "build" / "layout" / f"{name}.gds", name.split("_")[1])
        for sub in block_library.cells:
            library.add(sub)
        (x0, y0), (x1, y1) = cell.bounding_box()
        blocks[name] = {"cell": cell, "pins": pins, "met4": met4, "box": (x0, y0, x1, y1)}
        heights[name] = y1 - y0

    # FLOORPLAN
    trunks = {net: -(CHANNEL_MARGIN + TRUNK_PITCH * index) for index, net in enumerate(NETS)}
    channel = CHANNEL_MARGIN + TRUNK_PITCH * len(NETS)
    y = GAP
    for name in BLOCKS:
        x0, y0, x1, y1 = blocks[name]["box"]
        blocks[name]["origin"] = (-x0, y - y0)
        top.add(gdstk.Reference(blocks[name]["cell"], blocks[name]["origin"]))
        y += heights[name] + GAP
    fb_top = y - GAP

    # STUBS
    # Core, reference and ambient cancellation pins are met3 spines near their
    # left edge, reached on met4 rows that cross no met4 of the block.
    reach = {net: [] for net in NETS}
    for name in ("JPT_VCM", "JPT_CORE", "JPT_AMB"):
        taken = []
        ox, oy = blocks[name]["origin"]
        for net, members in NETS.items():
            if name not in members:
                continue
            pin = blocks[name]["pins"][net]
            stub_y = pick_stub(pin, blocks[name]["met4"], taken)
            for cell in (top, wires):
                box(cell, MET4, trunks[net] - 0.2, oy + stub_y - STUB_WIDTH / 2, ox + pin["x"] + 0.2,
                    oy + stub_y + STUB_WIDTH / 2)
                via(cell, ox + pin["x"], oy + stub_y)
                via(cell, trunks[net], oy + stub_y)
            reach[net].append(oy + stub_y)

    # The feedback network's pins are straps at its bottom (VIN), top (VOUT)
    # and right edge (AVSS), so their stubs leave the block before they turn.
    ox, oy = blocks["JPT_FB"]["origin"]
    fb = blocks["JPT_FB"]["pins"]
    right = ox + blocks["JPT_FB"]["box"][2]
    legs = {
        "VIN": [(fb["VIN"]["x"], fb["VIN"]["y"]), (fb["VIN"]["x"], None)],
        "VOUT": [(fb["VOUT"]["x"], fb["VOUT"]["y"]), (fb["VOUT"]["x"], None)],
        "AVSS": [(fb["AVSS"]["x"], fb["AVSS"]["y"]), (right - ox + 2.0, fb["AVSS"]["y"]), (right - ox + 2.0, None)],
    }
    rows = {"VIN": oy - GAP / 2, "VOUT": fb_top + GAP / 3, "AVSS": fb_top + 2 * GAP / 3}
    for net, points in legs.items():
        path = [(ox + px, oy + py if py is not None else rows[net]) for px, py in points]
        path.append((trunks[net], rows[net]))
        for cell in (top, wires):
            via(cell, *path[0])
            for (xa, ya), (xb, yb) in zip(path, path[1:]):
                box(cell, MET4, min(xa, xb) - STUB_WIDTH / 2, min(ya, yb) - STUB_WIDTH / 2,
                    max(xa, xb) + STUB_WIDTH / 2, max(ya, yb) + STUB_WIDTH / 2)
            via(cell, trunks[net], rows[net])
        reach[net].append(rows[net])

    # TRUNKS AND PINS
    pins = {}
    for net, x in trunks.items():
        low = 0.0 if net in PORTS else min(reach[net])
        high = max(reach[net])
        for cell in (top, wires):
            box(cell, MET3, x - TRUNK_WIDTH / 2, low - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)
        wires.add(gdstk.Label(net, (x, high), layer=MET3_PIN[0], texttype=MET3_PIN[1]))
        box(wires, MET3_PIN, x - TRUNK_WIDTH / 2, high - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)
        if net in PORTS:
            pin = (x - TRUNK_WIDTH / 2, 0.0, x + TRUNK_WIDTH / 2, PIN_DEPTH)
            box(top, MET3_PIN, *pin)
            top.add(gdstk.Label(net, (x, PIN_DEPTH / 2), layer=MET3_PIN[0], texttype=MET3_PIN[1]))
            pins[net] = pin

    # OUTLINE
    x_max = max(blocks[name]["origin"][0] + blocks[name]["box"][2] for name in BLOCKS) + 2.0
    x_max = max(x_max, right + 4.0)
    outline = (-channel - 1.0, 0.0, x_max, fb_top + GAP)
    box(top, BOUNDARY, *outline)

    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    wire_library = gdstk.Library("JPT_TOP_WIRES", unit=1e-6, precision=5e-9)
    wire_library.add(wires)
    wire_library.write_gds(str(wires_out), timestamp=datetime.datetime(2000, 1, 1))
    return blocks, pins, outline


# LEF

def write_lef(path, blocks, pins, outline):
    x0, y0, x1, y1 = outline
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO JPT_TOP", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;"]
    for net in PORTS:
        px0, py0, px1, py1 = pins[net]
        use = {"AVDD": "POWER", "AVSS": "GROUND"}.get(net, "ANALOG" if net in ("VIN", "VCM", "VOUT", "IBP_1U") else "SIGNAL")
        direction = {"VCM": "OUTPUT", "VOUT": "OUTPUT", "FASTCHG": "INPUT", "PRECHG": "INPUT", "PWRUP": "INPUT",
                     "IBP_1U": "INPUT", "AMB_MODE": "INPUT", "AMB_SAMPLE": "INPUT"}.get(net, "INOUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", "      LAYER met3 ;",
                  f"        RECT {px0 - x0:.3f} {py0 - y0:.3f} {px1 - x0:.3f} {py1 - y0:.3f} ;", "    END",
                  f"  END {net}"]
    lines.append("  OBS")
    for layer in ("li1", "met1", "met2", "met3", "met4"):
        lines.append(f"    LAYER {layer} ;")
        for name in BLOCKS:
            bx0, by0, bx1, by1 = blocks[name]["box"]
            ox, oy = blocks[name]["origin"]
            lines.append(f"      RECT {bx0 + ox - x0:.3f} {by0 + oy - y0:.3f} {bx1 + ox - x0:.3f} {by1 + oy - y0:.3f} ;")
    lines += ["  END", "END JPT_TOP", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))


# WIRE LOADS

MAGIC_SCRIPT = """gds read {gds}
load JPT_TOP_WIRES
select top cell
extract all
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def extract(wires_gds, folder):
    spice = folder / "JPT_TOP_WIRES.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=wires_gds.resolve(), spice=spice))
    rc = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not spice.exists():
        raise SystemExit(f"Magic extraction of the top wiring failed:\n{result.stdout}\n{result.stderr}")
    loads = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        match = len(words) == 4 and re.fullmatch(r"([0-9.eE+-]+)(fF|f)?", words[3])
        if not match:
            raise SystemExit(f"unparsed line of the extraction: {line}")
        value = float(match.group(1))
        first, second = (word if word in NETS else "AVSS" for word in words[1:3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        loads[key] = loads.get(key, 0.0) + value
    for net in WIRE_LOADS:
        if not any(net in key for key in loads):
            raise SystemExit(f"the extraction gives no capacitance on {net}")
    return loads


def write_loads(path, loads):
    lines = ["* Generated by layout/jpt_top_layout.py from Magic's C-only extraction of the wiring",
             "* between JPT_CORE, JPT_AMB, JPT_FB and JPT_VCM in build/layout/JPT_TOP.gds. Do not edit.",
             ".subckt JPT_TOP_WIRES AVSS AVDD IBP_1U PWRUP PWRUP_N FASTCHG PRECHG AMB_MODE AMB_SAMPLE VIN VCM VOUT"]
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        if value >= 0.01:
            lines.append(f"CW{index} {first} {second} {value:.3f}f")
    lines.append(".ends JPT_TOP_WIRES")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="floorplan of the front end, its LEF and its wire loads")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "layout" / "JPT_TOP.gds")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "build" / "layout" / "JPT_TOP.lef")
    parser.add_argument("--loads", type=pathlib.Path, default=ROOT / "design" / "jpt_top_wires.sp")
    args = parser.parse_args()
    wires_gds = args.out.with_name("JPT_TOP_WIRES.gds")
    blocks, pins, outline = build(args.out, wires_gds)
    write_lef(args.lef, blocks, pins, outline)
    with tempfile.TemporaryDirectory() as folder:
        loads = extract(wires_gds, pathlib.Path(folder))
    write_loads(args.loads, loads)
    for (first, second), value in sorted(loads.items()):
        print(f"{first} {second} {value:.3f} fF")


if __name__ == "__main__":
    main()
