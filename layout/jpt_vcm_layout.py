#!/usr/bin/env python3
import argparse
import pathlib
import re

import gdstk

import jpt_core_layout as core
from jpt_core_layout import (CAP_PITCH, CAP_SIDE, LI, LICON, MCON, MET1, MET2, MET3, MET3_PIN, MET4,
                             NSDM, NWELL, PSDM, RES_PITCH, ROW_GAP, STAGGER, TAP, UNIT, VIA1, VIA2, VIA3,
                             WELL_MARGIN, Block, Router, box, dummy_cell, mim_cell, resistor_cell, square, unit_cell)

ROOT = pathlib.Path(__file__).resolve().parent.parent

PORTS = ("AVDD", "AVSS", "PWRUP", "PWRUP_N", "FASTCHG", "PRECHG", "IBP_1U", "VCM", "VIN")

# RESISTOR COLUMNS
HEAD = (20.695, 22.8)  # met1 of a contact head, from the unit's centre
HEAD_VIA = 21.75
CHANNEL = 23.6  # first met3 channel track
CHANNEL_PITCH = 0.8
RING = 24.62  # ring bar centres, implant 1.2 um outside the rpm
COLUMN_GAP = 3.0

# MIM ARRAYS
CAP_COLUMNS = 6
PLATE_GAP = 4.0  # resistor channels to the bottom plate

BAR, DUMMY = "bar", "dummy"


def read_devices():
    devices = {}
    for line in (ROOT / "design" / "jpt_vcm.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        index = words.index(model)
        params = dict(word.split("=") for word in words[index + 1:])
        devices[words[0][1:]] = {"model": model, "nets": words[1:index], "m": int(params.get("m", 1))}
    return devices


# RESISTOR ARRAYS
def chain(devices, prefix):
    """Resistor units of PREFIX1, PREFIX2, ... in series order, as (device, left net, right net).

    Nodes alternate between the two ends of the units, so every node of the
    chain lands in one side channel whatever the order of the units.
    """
    names = sorted((name for name in devices if re.fullmatch(prefix + r"\d+", name)),
                   key=lambda name: int(name[len(prefix):]))
    nodes = [devices[names[0]]["nets"][0]] + [devices[name]["nets"][1] for name in names]
    units = []
    for k, name in enumerate(names):
        if devices[name]["nets"][:2] != nodes[k:k + 2]:
            raise SystemExit(f"{prefix} chain broken at {name}")
        low, high = nodes[k], nodes[k + 1]
        units += [(name, low, high) if k % 2 == 0 else (name, high, low)] * devices[name]["m"]
    return names, nodes, units


def interleave(devices, prefix, tap):
    """Upper and lower sections in groups of four units, UL UU and UU LU in turn.

    The lower section takes one slot in four, alternately the second and the
    third, so its centroid falls on that of the upper section (to 0.22 of a
    pitch for the single string) and a gradient along the column keeps the ratio.
    """
    names, nodes, units = chain(devices, prefix)
    upper_names = names[:nodes.index(tap)]
    upper = [unit for unit in units if unit[0] in upper_names]
    lower = [unit for unit in units if unit[0] not in upper_names]
    if len(upper) != 3 * len(lower):
        raise SystemExit(f"{prefix}: the sections are not 9 to 3")
    order = []
    for group, unit in enumerate(lower):
        quad = upper[3 * group:3 * group + 3]
        quad.insert(1 + group % 2, unit)
        order += quad
    return order


def column(*arrays):
    slots = [BAR]
    for array in arrays:
        slots += [DUMMY, *array, DUMMY, BAR]
    return slots


class Column:
    """A stack of resistor units at the core's pitch in a ptap ring, with a met3 channel on each side."""

    def __init__(self, slots, y0):
        self.slots = slots
        self.ys = [y0 + RES_PITCH * i for i in range(len(slots))]
        self.spans = {-1: {}, 1: {}}
        for slot, y in zip(slots, self.ys):
            if isinstance(slot, tuple):
                for side, net in zip((-1, 1), slot[1:]):
                    self.reach(side, net, y)
        self.links = []
        self.ground = None

    def reach(self, side, net, y):
        low, high = self.spans[side].get(net, (y, y))
        self.spans[side][net] = (min(low, y), max(high, y))

    def assign_tracks(self):
        """Nets whose spans are apart share a track."""
        self.track = {}
        for side, spans in self.spans.items():
            ends = []
            for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
                index = next((i for i, end in enumerate(ends) if end + 1.0 < low), len(ends))
                ends[index:index + 1] = [high]
                self.track[side, net] = index
        used = max(self.track.values()) + 1
        self.half = max(RING + 0.39, CHANNEL + CHANNEL_PITCH * (used - 1) + 0.2)

    def track_x(self, side, net):
        return self.x + side * (CHANNEL + CHANNEL_PITCH * self.track[side, net])

    def draw(self, top, router, resistor):
        c = self.x
        for slot, y in zip(self.slots, self.ys):
            if slot == BAR:
                tap_bar(top, c - RING, y, c + RING, y)
            else:
                top.add(gdstk.Reference(resistor, (c, y)))
        for side in (-1, 1):
            tap_bar(top, c + side * RING, self.ys[0], c + side * RING, self.ys[-1])

        # dummies to the ring
        for i, slot in enumerate(self.slots):
            if slot != DUMMY:
                continue
            bar = self.ys[i - 1] if self.slots[i - 1] == BAR else self.ys[i + 1]
            for side in (-1, 1):
                x0, x1 = sorted((c + side * HEAD[0], c + side * HEAD[1]))
                box(top, MET1, x0, min(self.ys[i], bar), x1, max(self.ys[i], bar))

        # heads to the channels
        for slot, y in zip(self.slots, self.ys):
            if not isinstance(slot, tuple):
                continue
            for side, net in zip((-1, 1), slot[1:]):
                x = self.track_x(side, net)
                square(top, VIA1, c + side * HEAD_VIA, y, 0.15)
                x0, x1 = sorted((c + side * (HEAD_VIA - 0.2), x + side * 0.2))
                box(top, MET2, x0, y - 0.15, x1, y + 0.15)
                square(top, VIA2, x, y, 0.2)
        for side in (-1, 1):
            for net, (low, high) in self.spans[side].items():
                x = self.track_x(side, net)
                box(top, MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)

        # runs to the spines
        for side, net, y in self.links:
            x = self.track_x(side, net)
            router.track(net, y, x + 0.2)
            square(top, VIA2, x, y, 0.2)
        square(top, VIA1, c - RING, self.ground, 0.15)
        router.track("AVSS", self.ground, c - RING + 0.2)


class Slots:
    """Heights between the resistor units, each free for one met2 run from the spines."""

    def __init__(self, y0, count):
        self.heights = [y0 + RES_PITCH * (i + 0.5) for i in range(count)]

    def take(self, low, high, bottom, top):
        middle = (low + high) / 2
        y = min((y for y in self.heights if bottom < y < top), key=lambda y: (abs(y - middle), y))
        self.heights.remove(y)
        return y


def tap_bar(cell, x0, y0, x1, y1):
    """Ptap bar along x or y, contacted to met1 every 0.74 um."""
    box(cell, TAP, x0 - 0.265, y0 - 0.265, x1 + 0.265, y1 + 0.265)
    box(cell, PSDM, x0 - 0.39, y0 - 0.39, x1 + 0.39, y1 + 0.39)
    box(cell, LI, x0 - 0.165, y0 - 0.165, x1 + 0.165, y1 + 0.165)
    box(cell, MET1, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    length = max(x1 - x0, y1 - y0)
    count = int((length - 1.2) / 0.74) + 1
    start = (length - 0.74 * (count - 1)) / 2
    for i in range(count):
        step = start + 0.74 * i
        x, y = (x0 + step, y0) if x1 - x0 > y1 - y0 else (x0, y0 + step)
        square(cell, LICON, x, y, 0.17)
        square(cell, MCON, x, y, 0.17)


def place_columns(top, router, columns, nets, resistor, x0, y0):
    """Route every net that leaves a column on its own met2 height, short spans first, and draw the
    columns side by side from x0; returns the top of the resistor band, the x after the last column and the heights still free."""
    band_top = max(col.ys[-1] for col in columns)
    slots = Slots(y0, round((band_top - y0) / RES_PITCH))
    requests = [(col, side, net) for col in columns for side in (-1, 1) for net in col.spans[side] if net in nets]
    requests.sort(key=lambda r: (r[0].spans[r[1]][r[2]][1] - r[0].spans[r[1]][r[2]][0], r[2]))
    for col, side, net in requests:
        low, high = col.spans[side][net]
        y = slots.take(low, high, col.ys[0], col.ys[-1])
        col.reach(side, net, y)
        col.links.append((side, net, y))
    for col in columns:
        col.ground = slots.take(col.ys[0], col.ys[-1], col.ys[0], col.ys[-1])
        col.assign_tracks()

    x = x0
    for col in columns:
        col.x = x + col.half
        col.draw(top, router, resistor)
        x = col.x + col.half + COLUMN_GAP
    return band_top, x, slots


# MIM ARRAYS
def mim_array(top, mim, count, x, y, columns=CAP_COLUMNS):
    """COUNT units in rows of COLUMNS from (x, y) up, top plates joined on met4; returns the row heights."""
    rows = [y + CAP_PITCH * j for j in range(-(-count // columns))]
    for i in range(count):
        top.add(gdstk.Reference(mim, (x + CAP_PITCH * (i % columns), rows[i // columns])))
    for j, row_y in enumerate(rows):
        for i in range(min(columns, count - columns * j) - 1):
            bar_x = x + CAP_PITCH * i + CAP_SIDE - 0.2
            box(top, MET4, bar_x, row_y + 4.0, bar_x + CAP_PITCH - CAP_SIDE + 0.4, row_y + 6.0)
        if j:
            box(top, MET4, x + 4.0, row_y - CAP_PITCH + CAP_SIDE - 0.2, x + 6.0, row_y + 0.2)
    return rows


# TRANSISTOR ROWS
def placement(devices):
    """Two NMOS rows and two PMOS rows, bottom to top, each unit by device name."""
    def units(name, count=None):
        return [name] * (devices[name]["m"] if count is None else count)

    def gates(prefix, kind):
        return [f"M{prefix}G{kind}{i}" for i in (1, 2)] + [f"M{prefix}I{kind}{i}" for i in (1, 2, 3)]

    nmos = [
        units("MRD", 19) + units("MKICK") + units("MRD", 19),
        (units("MSN") + units("MHOLD") + units("MFS") + units("MFN") + units("MFTIE") + gates("F", "N")
         + units("MTN") + units("MEXN") + gates("P", "N") + units("MPTIE") + units("MPN") + units("MPRE")),
    ]
    pmos = [
        units("MSP") + units("MFSP") + units("MFP") + units("MTP") + units("MEXP"),
        gates("F", "P") + gates("P", "P") + units("MPP"),
    ]
    placed = [name for row in nmos + pmos for name in row]
    for name, device in devices.items():
        if "fet" in device["model"] and placed.count(name) != device["m"]:
            raise SystemExit(f"{name}: {placed.count(name)} units placed, m={device['m']}")
    return nmos, pmos


def label(cell, net, x, y):
    box(cell, MET3_PIN, x - 0.2, y - 0.4, x + 0.2, y + 0.4)
    cell.add(gdstk.Label(net, (x, y), layer=MET3_PIN[0], texttype=MET3_PIN[1]))


def build(out):
    devices = read_devices()
    library = gdstk.Library("JPT_VCM", unit=1e-6, precision=5e-9)
    cells = {
        "UNIT_NMOS": unit_cell("UNIT_NMOS", NSDM),
        "UNIT_PMOS": unit_cell("UNIT_PMOS", PSDM),
        "DUMMY_POLY": dummy_cell(),
        "RES_HIGH_PO": resistor_cell(),
        "CAP_MIM": mim_cell(),
    }
    top = gdstk.Cell("JPT_VCM")

    # SPINES
    # Nets inside a resistor chain stay in its column.
    nets = list(PORTS)
    for device in devices.values():
        if "res_high_po" not in device["model"]:
            nets += [net for net in device["nets"] if net not in nets]
    router = Router(top, nets)
    x0 = router.right + 4.0

    # RESISTOR COLUMNS
    # The fast divider fills the first column. The VCM string stands at the foot
    # of the second, next to it, under the VIN divider, and the timer chain and
    # the kick's chain share the third.
    y0 = 1.0
    _, _, timer = chain(devices, "RT")
    _, _, kick = chain(devices, "RR")
    columns = [
        Column(column(interleave(devices, "RFAST", "FAST_MID")), y0),
        Column(column(interleave(devices, "RS", "VCM"), interleave(devices, "RPRE", "PRE_MID")), y0),
        Column(column(timer, kick), y0),
    ]
    band_top, x, slots = place_columns(top, router, columns, nets, cells["RES_HIGH_PO"], x0, y0)

    # MIM ARRAYS
    # C_VCM below and the timer's capacitor above share one met3 bottom plate on
    # AVSS. VCM is on the met4 top plates, so the grounded bottom plate screens it
    # from the substrate, and the plate's own capacitance lands on AVSS.
    c_vcm = next(d for d in devices.values() if "cap_mim" in d["model"] and d["nets"][0] == "VCM")
    c_timer = next(d for d in devices.values() if "cap_mim" in d["model"] and d["nets"][0] != "VCM")
    if c_vcm["nets"][1] != c_timer["nets"][1]:
        raise SystemExit("the two MIM arrays need one bottom-plate net")
    cap_x = x - COLUMN_GAP + PLATE_GAP + 2.0
    height = CAP_PITCH * (-(-c_vcm["m"] // CAP_COLUMNS) + -(-c_timer["m"] // CAP_COLUMNS) - 1) + CAP_SIDE
    cap_y = y0 + (band_top - y0 - height) / 2
    plate_top = cap_y + height + 0.2
    box(top, MET3, cap_x - 2.0, cap_y - 0.2, cap_x + CAP_PITCH * (CAP_COLUMNS - 1) + CAP_SIDE + 0.2, plate_top)
    y = cap_y
    for cap in (c_vcm, c_timer):
        heights = mim_array(top, cells["CAP_MIM"], cap["m"], cap_x, y)
        strap_y = heights[len(heights) // 2] + 5.0
        spine = router.spine_x[cap["nets"][0]]
        box(top, MET4, spine - 0.3, strap_y - 0.3, cap_x + 0.5, strap_y + 0.3)
        square(top, VIA3, spine, strap_y, 0.2)
        router.taps[cap["nets"][0]].append(strap_y)
        y = heights[-1] + CAP_PITCH

    plate_y = slots.take(cap_y, plate_top, cap_y + 1.0, plate_top - 1.0)
    for k in range(3):
        square(top, VIA2, cap_x - 1.5 + 0.5 * k, plate_y, 0.2)
    router.track(c_vcm["nets"][1], plate_y, cap_x - 0.3)

    # TRANSISTOR ROWS
    nmos_rows, pmos_rows = placement(devices)
    nmos = Block(devices, "none", nmos_rows)
    pmos = Block(devices, "AVDD", pmos_rows)
    y_nmos = max(band_top + 0.39, plate_top) + 3.0 - nmos.low
    nmos.draw(top, router, cells, x0, y_nmos)
    y_pmos = max(y_nmos + nmos.high + ROW_GAP - pmos.low, y_nmos + nmos.outer[1] - pmos.outer[0])
    pmos.draw(top, router, cells, x0, y_pmos)
    length = max(len(names) for names in pmos_rows)
    box(top, NWELL, x0 + 0.135 - WELL_MARGIN, y_pmos + pmos.outer[0],
        x0 + STAGGER + length * UNIT - 0.135 + WELL_MARGIN, y_pmos + pmos.outer[1])

    # PORTS
    # The core's router labels only the ports that the core also has.
    router.finish()
    for net in PORTS:
        if net not in core.PORTS:
            ys = router.taps[net]
            label(top, net, router.spine_x[net], (min(ys) + max(ys)) / 2)

    return core.write_layout(library, top, cells.values(), out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/layout/JPT_VCM.gds")
    args = parser.parse_args()
    width, height = build(args.out)
    print(f"JPT_VCM {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
