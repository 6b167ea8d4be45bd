#!/usr/bin/env python3
import argparse
import datetime
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

# UNIT TRANSISTOR
# Two fingers of W=1 L=1 around a 0.29 um drain, as the schematic's junction
# areas assume. Gates repeat at 1.29 um in a unit and 1.85 um across a unit
# border, and the dummies stand at the border spacing.
BORDER = 1.85
UNIT = 3.14
SOURCE_X = (0.28, 2.86)
DRAIN_X = 1.57
GATE_X = 0.925
FINGERS = ((0.425, 1.425), (1.715, 2.715))

# ROUTING GRID
TRACK = 1.0  # met2 track pitch
FIRST_TOP = 2.2  # first drain or gate track above the diffusion
FIRST_BOTTOM = -1.0  # first source track below it
TAP_BELOW = 0.85  # tap strip below the last source track
ROW_GAP = 0.6
SPINE = 0.8  # met3 spine pitch
WELL_MARGIN = 3.0  # devices to any n-well edge
WELL_SPACE = 1.27

UNITS_PER_ROW = 32
STAGGER = 0.46  # x shift of the mirrored row in a pair

# RESISTOR AND MIM UNITS
RES_PITCH = 3.0
# Five units each cannot share a centroid in ten places in a row, so a dummy
# splits the row and both strings centre on it.
DEGEN_ORDER = "DODOO-DODDO"
CAP_SIDE = 10.0
CAP_PITCH = 11.5

PORTS = ("AVDD", "AVSS", "IBP_1U", "PWRUP", "PWRUP_N", "VIN", "VCM", "VOUT")

# Track order in a channel, and the spines nearest the rows. The mirror node and
# the first-stage output sit on outer tracks, apart and with short runs to their
# spines, because their wiring caused most of the GBW lost on extraction.
TRACK_ORDER = ("DIODE", "VIN", "VCM", "OUT1", "VBPC", "VBP", "IBP_1U", "PWRUP", "PWRUP_N", "TAIL", "VOUT")
NEAR_SPINES = ("ZERO", "OUT1", "VCM", "VIN", "DIODE")
APART = {"DIODE", "OUT1"}  # never on neighbouring tracks


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# NETLIST
def read_devices():
    """Flatten JPT_CORE one level from the schematic."""
    subckts = {}
    for name in ("jpt_bias.sp", "jpt_ota.sp", "jpt_core.sp"):
        current = None
        for line in (ROOT / "design" / name).read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)

    devices = {}
    for words in subckts["JPT_CORE"]["lines"]:
        block = subckts[words[-1]]
        rename = dict(zip(block["ports"], words[1:-1]))
        for line in block["lines"]:
            model = next(word for word in line if word.startswith("sky130_fd_pr__"))
            index = line.index(model)
            nets = [rename.get(net, net) for net in line[1:index]]
            params = dict(word.split("=") for word in line[index + 1:])
            devices[line[0][1:]] = {"model": model, "nets": nets, "m": int(params.get("m", 1))}
    return devices


# CELLS
def unit_cell(name, implant):
    cell = gdstk.Cell(name)
    box(cell, DIFF, 0.135, 0, UNIT - 0.135, 1.0)
    box(cell, implant, 0, -0.125, UNIT, 1.125)
    for x0, x1 in FINGERS:
        box(cell, POLY, x0, -0.13, x1, 1.485)
    box(cell, POLY, FINGERS[0][0], 1.16, FINGERS[1][1], 1.485)

    # source and drain contacts
    for x in (*SOURCE_X, DRAIN_X):
        for y in (0.16, 0.5, 0.84):
            square(cell, LICON, x, y, 0.17)
        box(cell, LI, x - 0.085, -0.01, x + 0.085, 1.01)
        for y in (0.255, 0.745):
            square(cell, MCON, x, y, 0.17)
        box(cell, MET1, x - 0.145, 0.11, x + 0.145, 0.89)

    # gate contact
    square(cell, LICON, GATE_X, 1.32, 0.17)
    box(cell, NPC, GATE_X - 0.185, 1.135, GATE_X + 0.185, 1.505)
    box(cell, LI, GATE_X - 0.165, 1.235, GATE_X + 0.165, 1.405)
    square(cell, MCON, GATE_X, 1.32, 0.17)
    box(cell, MET1, GATE_X - 0.145, 1.175, GATE_X + 0.145, 1.465)
    return cell


def dummy_cell():
    cell = gdstk.Cell("DUMMY_POLY")
    box(cell, POLY, 0, -0.13, 1.0, 1.44)
    return cell


def resistor_cell():
    # res_high_po w=1.41 l=41.5, drawn straight along x
    cell = gdstk.Cell("RES_HIGH_PO")
    half = 20.75
    box(cell, POLY, -22.83, -0.705, 22.83, 0.705)
    box(cell, POLY_RES, -half, -0.705, half, 0.705)
    box(cell, RPM, -23.03, -0.905, 23.03, 0.905)
    box(cell, PSDM, -22.94, -0.815, 22.94, 0.815)
    box(cell, NPC, -22.925, -0.8, 22.925, 0.8)
    for side in (-1, 1):
        inner, outer = side * half, side * 22.75
        for y in (-0.355, 0.355):
            box(cell, LICON, min(inner, outer), y - 0.095, max(inner, outer), y + 0.095)
        box(cell, LI, min(side * 20.67, side * 22.83), -0.705, max(side * 20.67, side * 22.83), 0.705)
        for step in range(6):
            for y in (-0.54, -0.18, 0.18, 0.54):
                square(cell, MCON, side * (20.85 + 0.36 * step), y, 0.17)
        box(cell, MET1, min(side * 20.695, side * 22.8), -0.655, max(side * 20.695, side * 22.8), 0.655)
    return cell


def mim_cell():
    # cap_mim_m3_1 w=10 l=10; the met3 plate is drawn by the array
    cell = gdstk.Cell("CAP_MIM")
    box(cell, CAPM, 0, 0, CAP_SIDE, CAP_SIDE)
    box(cell, MET4, 0.2, 0.2, CAP_SIDE - 0.2, CAP_SIDE - 0.2)
    for i in range(10):
        for j in range(10):
            square(cell, VIA3, 0.5 + i, 0.5 + j, 0.2)
    return cell


# PLACEMENT
def placement(devices):
    """Rows of unit names, bottom to top, each with its well."""
    def units(name, count=None):
        return [name] * (devices[name]["m"] if count is None else count)

    def alternate(first, second, count):
        return [first if i % 2 == 0 else second for i in range(count)]

    # load and output NMOS, interdigitated load
    # Both load rows carry the same order, so stacked units stay one device and
    # DIODE never runs beside OUT1. The right half mirrors the left with the
    # devices swapped, so each row ends once on MNLD and once on MNLO.
    load = ["MNLD", "MNLO", "MNLO", "MNLD"] * 4 + ["MNLO", "MNLD", "MNLD", "MNLO"] * 4
    rows = [("none", load), ("none", load)]
    mirror = units("MNBP", 5) + units("MNBPC", 4) + units("MNREF", 2) + units("MNBPC", 4) + units("MNBP", 5)
    rows.append(("none", units("MNO") + mirror))
    rows.append(("none", ["MSOUT", "MSO1", "MST", "MSIN", "MINVN", "MSBN"] + mirror))

    # input pair, common centroid in its own well
    group = ["MPIN", "MPCM", "MPCM", "MPIN"]
    outer = group * 8
    inner = [("MPCM" if name == "MPIN" else "MPIN") for name in outer]
    rows += [("TAIL", outer), ("TAIL", outer), ("TAIL", inner), ("TAIL", inner)]

    # AVDD well
    bias = (units("MPBP", 5) + units("MPBPC", 5) + ["MINVP", "MPBPCD", "MSBP", "MSBPC", "MSBPS", "MSOS"]
            + units("MPBPC", 5) + units("MPBP", 5))
    stack = units("MPT", 4) + bias + units("MPT", 16) + alternate("MPO", "MPOC", 200)
    for start in range(0, len(stack), UNITS_PER_ROW):
        rows.append(("AVDD", stack[start:start + UNITS_PER_ROW]))

    placed = [name for _, row in rows for name in row]
    for name, device in devices.items():
        if "fet" in device["model"] and placed.count(name) != device["m"]:
            raise SystemExit(f"{name}: {placed.count(name)} units placed, m={device['m']}")
    return rows


class Router:
    """Met2 tracks to met3 spines on the left; one spine per net."""

    def __init__(self, cell, nets):
        self.cell = cell
        self.spine_x = {net: 0.5 + SPINE * i for i, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        self.right = 0.5 + SPINE * len(nets)

    def track(self, net, y, x_end):
        x = self.spine_x[net]
        box(self.cell, MET2, x - 0.2, y - 0.15, x_end, y + 0.15)
        square(self.cell, VIA2, x, y, 0.2)
        self.taps[net].append(y)

    def finish(self):
        for net, ys in self.taps.items():
            if not ys:
                raise SystemExit(f"net {net} has no connection")
            x = self.spine_x[net]
            bottom, top = min(ys) - 0.2, max(ys) + 0.2
            if top - bottom < 0.8:
                top = bottom + 0.8
            box(self.cell, MET3, x - 0.2, bottom, x + 0.2, top)
            if net in PORTS:
                middle = (bottom + top) / 2
                box(self.cell, MET3_PIN, x - 0.2, middle - 0.4, x + 0.2, middle + 0.4)
                self.cell.add(gdstk.Label(net, (x, middle), layer=MET3_PIN[0], texttype=MET3_PIN[1]))


def track_rank(net):
    return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER), net)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)


def terminals(devices, names):
    return [dict(zip("DGSB", devices[name]["nets"])) for name in names]


def source_nets(devices, names):
    return sorted({t["S"] for t in terminals(devices, names)}, key=track_rank)


def gate_nets(devices, names):
    return {t["D"] for t in terminals(devices, names)} | {t["G"] for t in terminals(devices, names)}


def tap_offset(devices, names):
    return FIRST_BOTTOM - TRACK * (len(source_nets(devices, names)) - 1) - TAP_BELOW


class Block:
    """One row, or two rows facing each other across a shared drain and gate channel.

    The upper row is turned by 180 degrees and shifted by STAGGER, so that its
    stubs fall between those of the lower row and both rows can land on every
    track. Where units above each other are the same device, the drain stubs
    that run side by side carry one net.
    """

    def __init__(self, devices, well, rows):
        self.devices, self.well, self.rows = devices, well, rows
        self.shared = sorted(set().union(*(gate_nets(devices, names) for names in rows)), key=track_rank)
        for i in range(len(self.shared) - 1, 0, -1):
            if {self.shared[i - 1], self.shared[i]} == APART:
                self.shared.insert(i, None)
        span = TRACK * (len(self.shared) - 1)
        self.low = tap_offset(devices, rows[0]) - 0.39
        if len(rows) == 1:
            self.origins = [(0.0, 1)]
            self.high = FIRST_TOP + span + 0.15
        else:
            upper = 2 * FIRST_TOP + span
            self.origins = [(0.0, 1), (upper, -1)]
            self.high = upper - tap_offset(devices, rows[1]) + 0.39
        diff_top = max(1.0, self.origins[-1][0])
        self.outer = (min(-WELL_MARGIN, self.low - 0.2), max(diff_top + WELL_MARGIN, self.high + 0.2))

    def draw(self, top, router, cells, x0, y):
        body = "AVSS" if self.well == "none" else self.well
        unit = cells["UNIT_NMOS" if self.well == "none" else "UNIT_PMOS"]
        track_y = {net: y + FIRST_TOP + TRACK * i for i, net in enumerate(self.shared) if net}
        x_end = x0
        for (offset, sense), names, shift in zip(self.origins, self.rows, (0.0, STAGGER)):
            x_end = max(x_end, draw_row(top, router, unit, cells["DUMMY_POLY"], self.devices, names, body,
                                        x0 + shift, y + offset, sense, track_y))
        for net, ty in track_y.items():
            router.track(net, ty, x_end)


def draw_row(top, router, unit, dummy, devices, names, body, x0, y, sense, track_y):
    """Units, dummies, stubs, source channel and tap strip of one row."""
    count = len(names)
    x_end = x0 + count * UNIT
    pins = terminals(devices, names)
    for t in pins:
        if t["B"] != body:
            raise SystemExit(f"body {t['B']} in a row tied to {body}")
    source_y = {net: y + sense * (FIRST_BOTTOM - TRACK * i) for i, net in enumerate(source_nets(devices, names))}

    def local(value):
        return y + sense * value

    def across(i, value):
        return x0 + i * UNIT + (value if sense > 0 else UNIT - value)

    def stub(x, start, ty, away):
        end = ty + away * 0.16
        box(top, MET1, x - 0.145, min(local(start), end), x + 0.145, max(local(start), end))
        via1(top, x, ty)

    # units and dummies
    turn = 0 if sense > 0 else math.pi
    for i in range(count):
        top.add(gdstk.Reference(unit, (across(i, 0.0), y), rotation=turn))
    dummies = []
    for x in (x0 + FINGERS[0][0] - BORDER, x_end + FINGERS[0][0]):
        top.add(gdstk.Reference(dummy, (x if sense > 0 else x + 1.0, y), rotation=turn))
        dummies.append(x + 0.5)

    # stubs
    for i, t in enumerate(pins):
        for sx in SOURCE_X:
            stub(across(i, sx), 0.89, source_y[t["S"]], -sense)
        stub(across(i, DRAIN_X), 0.11, track_y[t["D"]], sense)
        stub(across(i, GATE_X), 1.175, track_y[t["G"]], sense)
    for net, ty in source_y.items():
        router.track(net, ty, x_end)

    # tap strip
    ty = local(tap_offset(devices, names))
    left, right = x0 + 0.135, x_end - 0.135
    box(top, TAP, left, ty - 0.265, right, ty + 0.265)
    box(top, PSDM if body == "AVSS" else NSDM, left - 0.125, ty - 0.39, right + 0.125, ty + 0.39)
    box(top, LI, dummies[0] - 0.085, ty - 0.165, dummies[1] + 0.085, ty + 0.165)

    # Each dummy is tied to the row's body, because a floating poly line left
    # the extracted netlist with nodes that slowed every operating point.
    contact = tap_offset(devices, names) + 0.62
    for x in dummies:
        box(top, POLY, x - 0.165, local(contact - 0.165), x + 0.165, local(-0.13))
        square(top, LICON, x, local(contact), 0.17)
        box(top, NPC, x - 0.185, local(contact - 0.185), x + 0.185, local(contact + 0.185))
        box(top, LI, x - 0.085, ty, x + 0.085, local(contact + 0.165))
    box(top, MET1, left, ty - 0.145, right, ty + 0.145)
    x = left + 0.2
    while x + 0.2 < right:
        square(top, LICON, x + 0.085, ty, 0.17)
        square(top, MCON, x + 0.085, ty, 0.17)
        x += 0.74
    via1(top, left + 0.165, ty)
    router.track(body, ty, left + 0.33)
    return x_end


def build(out):
    devices = read_devices()
    rows = placement(devices)
    library = gdstk.Library("JPT_CORE", unit=1e-6, precision=5e-9)
    cells = {
        "UNIT_NMOS": unit_cell("UNIT_NMOS", NSDM),
        "UNIT_PMOS": unit_cell("UNIT_PMOS", PSDM),
        "DUMMY_POLY": dummy_cell(),
        "RES_HIGH_PO": resistor_cell(),
        "CAP_MIM": mim_cell(),
    }
    top = gdstk.Cell("JPT_CORE")

    nets = list(PORTS)
    for device in devices.values():
        nets += [net for net in device["nets"] if net not in nets]
    nets = [net for net in nets if net not in NEAR_SPINES] + list(NEAR_SPINES)
    router = Router(top, nets)
    x0 = router.right + 4.0

    # RESISTORS
    resistors = [name for name, d in devices.items() if "res_high_po" in d["model"]]
    pools = {
        "D": sorted(n for n in resistors if n.startswith("RSD")),
        "O": sorted(n for n in resistors if n.startswith("RSO")),
        "-": sorted(n for n in resistors if n.startswith("RDUMMY")),
    }
    order = [pools[kind].pop(0) for kind in "-" + DEGEN_ORDER + "-"]
    if any(pools.values()):
        raise SystemExit(f"resistors left out of the degeneration row: {pools}")
    order += [n for n in resistors if n not in order]
    res_x = x0 + 23.03
    y = 1.0
    for name in order:
        a, b = devices[name]["nets"][:2]
        top.add(gdstk.Reference(cells["RES_HIGH_PO"], (res_x, y)))
        via1(top, res_x - 21.75, y + 0.35)
        router.track(a, y + 0.35, res_x - 21.75 + 0.2)
        via1(top, res_x + 21.75, y - 0.35)
        router.track(b, y - 0.35, res_x + 21.75 + 0.2)
        y += RES_PITCH
    res_top = y - RES_PITCH + 0.905

    # MIM ARRAY
    cap = next(d for d in devices.values() if "cap_mim" in d["model"])
    plate_top, plate_bottom = cap["nets"][:2]
    cap_x = res_x + 23.03 + 4.0
    columns = (cap["m"] + 1) // 2
    for i in range(cap["m"]):
        top.add(gdstk.Reference(cells["CAP_MIM"], (cap_x + CAP_PITCH * (i % columns), 1.0 + CAP_PITCH * (i // columns))))
    width = CAP_PITCH * (columns - 1) + CAP_SIDE
    height = CAP_PITCH * ((cap["m"] - 1) // columns) + CAP_SIDE
    box(top, MET3, cap_x - 2.0, 1.0 - 0.2, cap_x + width + 0.2, 1.0 + height + 0.2)
    for i in range(columns - 1):
        for j in range((cap["m"] - 1) // columns + 1):
            bx = cap_x + CAP_PITCH * i + CAP_SIDE - 0.2
            box(top, MET4, bx, 1.0 + CAP_PITCH * j + 4.0, bx + CAP_PITCH - CAP_SIDE + 0.4, 1.0 + CAP_PITCH * j + 6.0)
    for j in range((cap["m"] - 1) // columns):
        box(top, MET4, cap_x + 4.0, 1.0 + CAP_PITCH * j + CAP_SIDE - 0.2, cap_x + 6.0, 1.0 + CAP_PITCH * (j + 1) + 0.2)

    # bottom plate by met2 in the band between resistor tracks
    band = 1.0 + RES_PITCH / 2
    for k in range(3):
        square(top, VIA2, cap_x - 1.5 + 0.5 * k, band, 0.2)
    router.track(plate_bottom, band, cap_x - 0.3)

    # top plate by met4 to its spine
    spine = router.spine_x[plate_top]
    ty = 1.0 + 5.0
    box(top, MET4, spine - 0.3, ty - 0.3, cap_x + 0.5, ty + 0.3)
    square(top, VIA3, spine, ty, 0.2)
    router.taps[plate_top].append(ty)
    cap_top = 1.0 + height + 0.2

    # TRANSISTOR ROWS
    blocks = []
    for well, names in rows:
        if blocks and blocks[-1].well == well and len(blocks[-1].rows) == 1:
            blocks[-1] = Block(devices, well, [blocks[-1].rows[0], names])
        else:
            blocks.append(Block(devices, well, [names]))
    cursor = max(res_top, cap_top) + WELL_MARGIN
    regions = []
    for block in blocks:
        y = cursor - block.low
        if regions and regions[-1][0] != block.well:
            space = WELL_SPACE if "none" not in (block.well, regions[-1][0]) else 0.0
            y = max(y, regions[-1][2] + space - block.outer[0])
        if not regions or regions[-1][0] != block.well:
            regions.append([block.well, y + block.outer[0], y + block.outer[1], 0])
        region = regions[-1]
        region[2] = max(region[2], y + block.outer[1])
        region[3] = max([region[3]] + [len(names) for names in block.rows])
        block.draw(top, router, cells, x0, y)
        cursor = y + block.high + ROW_GAP
    for well, bottom, upper, length in regions:
        if well != "none":
            box(top, NWELL, x0 + 0.135 - WELL_MARGIN, bottom, x0 + STAGGER + length * UNIT - 0.135 + WELL_MARGIN, upper)

    router.finish()
    return write_layout(library, top, cells.values(), out)


def write_layout(library, top, cells, out):
    """Boundary around the drawn block, then its GDS with a fixed timestamp; returns its size."""
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    box(top, BOUNDARY, x_low, y_low, x_high, y_high)
    for cell in cells:
        library.add(cell)
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out, timestamp=datetime.datetime(2000, 1, 1))
    return x_high - x_low, y_high - y_low


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/layout/JPT_CORE.gds")
    args = parser.parse_args()
    width, height = build(args.out)
    print(f"JPT_CORE {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
