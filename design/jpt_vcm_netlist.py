#!/usr/bin/env python3
import argparse
import sys

NFET = "sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16"
PFET = "sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16"
RESISTOR = "sky130_fd_pr__res_high_po w=1.41 l=41.5"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"


# UNIT DEVICES

def note(line, reason):
    return f"{line}  $ {reason}" if reason else line


def nmos(name, drain, gate, source, units=1, reason=""):
    return note(f"{name} {drain} {gate} {source} AVSS {NFET} m={units} mult={units}", reason)


def pmos(name, drain, gate, source, units=1, reason=""):
    return note(f"{name} {drain} {gate} {source} AVDD {PFET} m={units} mult={units}", reason)


def chain(prefix, nodes, units=1):
    return [f"{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} AVSS {RESISTOR} m={units} mult={units}"
            for index in range(len(nodes) - 1)]


def string_nodes(top, middle, bottom, upper, lower):
    """Nodes of a 12-unit string, nine units above the tap and three below."""
    return [top] + [f"{upper}_{index}" for index in range(1, 9)] + [middle] + \
        [f"{lower}_{index}" for index in (1, 2)] + [bottom]


def comment(text):
    return ["", *(f"* {line}" if line else "*" for line in text.strip().splitlines())]


def gating(title, text, enable, prefix, on_n, on, stack, head_off, foot_on):
    """NAND of the enable and LIVE, then three inverters, so that each divider
    opens its output switch, its head and its foot one gate apart."""
    lines = comment(title + ("\n" + text.strip() if text else ""))
    lines += [
        pmos(f"XM{prefix}GP1", on_n, enable, "AVDD"),
        pmos(f"XM{prefix}GP2", on_n, "LIVE", "AVDD"),
        nmos(f"XM{prefix}GN1", on_n, enable, stack),
        nmos(f"XM{prefix}GN2", stack, "LIVE", "AVSS"),
    ]
    for index, (output, driver) in enumerate([(on, on_n), (head_off, on), (foot_on, head_off)], start=1):
        lines += [pmos(f"XM{prefix}IP{index}", output, driver, "AVDD"),
                  nmos(f"XM{prefix}IN{index}", output, driver, "AVSS")]
    return lines


# NETLIST

def netlist():
    lines = ["* Typed out by design/jpt_vcm_netlist.py. Edit the script, not this file.",
             ".subckt JPT_VCM AVDD AVSS PWRUP PWRUP_N FASTCHG PRECHG IBP_1U VCM VIN"]

    lines += comment("""
FAST-CHARGE TIMEOUT
A stopped CLK would leave FASTCHG and PRECHG high, and the dividers would
then draw about 190 uA for good. This RC ends both 1.2 to 2.3 us after PWRUP
without the clock, later than the counted window at every corner, and PWRUP
low discharges it.""")
    lines.append(pmos("XMTP", "TIMER_TOP", "PWRUP_N", "AVDD"))
    lines += chain("XRT", ["TIMER_TOP"] + [f"TIMER_{index}" for index in range(1, 40)] + ["TIMER"])
    lines.append(note(f"XCT TIMER AVSS {CAPACITOR} m=40 mult=40", "390 kOhm and 8 pF"))
    lines.append(nmos("XMTN", "TIMER", "PWRUP_N", "AVSS"))
    lines.append(pmos("XMEXP", "LIVE", "TIMER", "AVDD"))
    lines.append(nmos("XMEXN", "LIVE", "TIMER", "AVSS"))

    lines += gating("FAST-CHARGE GATING", """
As the fast charge ends, the VCM switch opens first, then the divider's head
with its tie to AVSS, then its foot, so C_VCM never sees the divider being
shut and the string never rises to AVDD.""",
                    "FASTCHG", "F", "FAST_ON_N", "FAST_ON", "FAST_GATE", "FAST_HEAD_OFF", "FAST_FOOT_ON")
    lines += gating("PRECHARGE GATING", "The VIN divider ends in the same order.",
                    "PRECHG", "P", "PRE_ON_N", "PRE_ON", "PRE_GATE", "PRE_HEAD_OFF", "PRE_FOOT_ON")

    lines += comment("""
STRING
Switch units are chosen so that the on-resistance keeps the 9 to 3 ratio of the
sections, which puts VCM at 0.450 V at tt.""")
    lines.append(pmos("XMSP", "STRING_TOP", "PWRUP_N", "AVDD", 3, "3.0 kOhm on, tt"))
    lines += chain("XRS", string_nodes("STRING_TOP", "VCM", "STRING_BOTTOM", "UPPER", "LOWER"))
    lines.append(nmos("XMSN", "STRING_BOTTOM", "PWRUP", "AVSS", 2, "1.05 kOhm on, tt"))

    lines += comment("""
FAST DIVIDER
Five copies of the string with its switches, so FAST_MID equals the final VCM
and opening the VCM switch leaves only its charge injection on C_VCM. Eight
copies settled VCM sooner but cost 0.05 nJ a reading, four left VCM short at
ff_hot. The idle divider is tied to AVSS through its head, so no tap floats
between wake-ups.""")
    lines.append(pmos("XMFP", "FAST_TOP", "FAST_HEAD_OFF", "AVDD", 15))
    lines += chain("XRFAST", string_nodes("FAST_TOP", "FAST_MID", "FAST_BOTTOM", "FAST_UPPER", "FAST_LOWER"), 5)
    lines.append(nmos("XMFN", "FAST_BOTTOM", "FAST_FOOT_ON", "AVSS", 10))
    lines.append(nmos("XMFTIE", "FAST_TOP", "FAST_HEAD_OFF", "AVSS"))

    lines += comment("""
FAST-CHARGE SWITCH
A CMOS pair of two units each settles C_VCM within the precharge window, and
its opposite channel charges keep the step as it opens small.""")
    lines.append(nmos("XMFS", "VCM", "FAST_ON", "FAST_MID", 2))
    lines.append(pmos("XMFSP", "VCM", "FAST_ON_N", "FAST_MID", 2))

    lines += comment("""
VIN PRECHARGE DIVIDER
Four copies of the string, on only while PRECHG is high. VIN has a divider of
its own because charging the 15 pF photodiode from FAST_MID held VCM back by
tens of mV at the hand-over.""")
    lines.append(pmos("XMPP", "PRE_TOP", "PRE_HEAD_OFF", "AVDD", 12))
    lines += chain("XRPRE", string_nodes("PRE_TOP", "PRE_MID", "PRE_BOTTOM", "PRE_UPPER", "PRE_LOWER"), 4)
    lines.append(nmos("XMPN", "PRE_BOTTOM", "PRE_FOOT_ON", "AVSS", 8))
    lines.append(nmos("XMPTIE", "PRE_TOP", "PRE_HEAD_OFF", "AVSS"))

    lines += comment("""
VIN PRECHARGE
Two units take VIN most of the way from its power-down level to PRE_MID in the
window (0.33 of 0.42 V at ss_cold when PRECHG falls 0.256 us after PWRUP) and
leave VIN soft enough that an OTA already awake steers most of the photocurrent
into Rf. Four units pinned VIN harder and left VOUT further from its final
value at the release.""")
    lines.append(nmos("XMPRE", "VIN", "PRE_ON", "PRE_MID", 2))

    lines += comment("""
BIAS KICK
IBP_1U alone needs about 0.15 us to charge its mirror gates from AVSS. While
PRECHG is high a replica of the reference diode, 38 units at the same 0.25 uA
a unit, holds IBP_1U at its final voltage, so opening the kick switch leaves
the bias where it is. The OTA then comes up 0.24 (ff_hot) to 0.38 us (ss_cold)
after PWRUP, against 0.45 us at ss_cold without the kick, so at the slow
corners it still wakes just after the earliest release.""")
    lines += chain("XRR", ["PRE_TOP"] + [f"REPLICA_{index}" for index in range(1, 12)] + ["REPLICA"])
    lines.append(nmos("XMRD", "REPLICA", "REPLICA", "AVSS", 38, "10 uA from PRE_TOP through 118 kOhm, tt"))
    lines.append(nmos("XMKICK", "IBP_1U", "PRE_ON", "REPLICA", 2))

    lines += comment("HOLD AND DECOUPLING")
    lines.append(nmos("XMHOLD", "VCM", "PWRUP_N", "AVSS"))
    lines.append(note(f"XCVCM VCM AVSS {CAPACITOR} m=60 mult=60", "10.7 pF with low caps"))
    lines.append(".ends JPT_VCM")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the JPT_VCM netlist")
    parser.add_argument("--out", help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(netlist())
    else:
        sys.stdout.write(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
