# Floorplan of the front end

The four drawn blocks are placed as they would be integrated by layout/jpt_top_layout.py, which reads their GDS from build/layout, joins their pins and writes the front end JPT_TOP with its LEF and the wire loads of the nets between the blocks. `make layout` runs it after the blocks:

    python3 layout/jpt_top_layout.py --out build/layout/JPT_TOP.gds --lef build/layout/JPT_TOP.lef --loads design/jpt_top_wires.sp

![JPT_TOP](layout_top.png)

## Placement

JPT_VCM sits at the bottom, JPT_CORE above it, then JPT_AMB and JPT_FB on top, with 10 um between them, all aligned on their left edges. The core, the reference and the ambient cancellation have their pins on met3 spines along their left edges, so one routing channel on the left serves all three. JPT_FB has its pins on straps at its bottom (VIN), top (VOUT) and right edge (AVSS), and each of them leaves the block on met4 before it turns towards the channel.

JPT_AMB stands between the core and the feedback network because the VIN and VOUT trunks already run past that place to reach JPT_FB. Its VIN and VOUT pins then add only their stubs to those trunks, and its VIN pin is next to the row of JPT_FB's VIN strap. Placed on top, it would lengthen both trunks by its own height.

The front end is 290.1 um x 739.7 um. The sequencer is not part of this floorplan. It is placed with the digital logic of the chip, and FASTCHG and PRECHG keep their wire estimates of 20 fF in JPT_IP.

## Channel

Each net has one vertical met3 trunk in the channel, 0.4 um wide at a 2 um pitch. Short met4 stubs run from a trunk to the pin's spine at a height where the block has no met4, with a via3 at each end. The trunks stand in this order from the blocks outwards:

| Trunk | Net | Reason for its place |
|---|---|---|
| 1 | VIN | nearest the blocks, shortest stubs on the summing node |
| 2 | AVSS | shields VIN from VOUT |
| 3 | VOUT | |
| 4 | AVDD | shields VOUT from VCM |
| 5 | VCM | |
| 6 | IBP_1U | |
| 7 to 12 | PWRUP_N, PWRUP, FASTCHG, PRECHG, AMB_MODE, AMB_SAMPLE | logic, farthest from VIN |

Every net of JPT_TOP ends in a met3 pin at the bottom edge of the front end, and the LEF (build/layout/JPT_TOP.lef) gives those pins and each block's area as an obstruction on li1 to met4.

## Wire loads

The wiring alone (trunks, stubs and vias, without the blocks) is extracted by Magic with capacitance only, and design/jpt_top_wires.sp is written from it as the subcircuit JPT_TOP_WIRES, which JPT_TOP instantiates. It replaces the estimates of 30 fF on VCM and 20 fF on PWRUP_N of the schematic top. The coupling of the stubs to the blocks' own wiring beneath them is not in this extraction. A stub crosses the other spines at right angles on the layer above, over 0.4 um x 0.4 um at each crossing.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VIN | 74.2 | 71.8 to AVSS, 0.6 to IBP_1U, 0.5 to VOUT |
| VOUT | 80.6 | 56.8 to AVSS, 21.7 to AVDD |
| VCM | 43.5 | 14.1 to IBP_1U, 14.1 to AVDD, 12.1 to AVSS |
| IBP_1U | 59.1 | 25.3 to AVSS, 14.1 to VCM, 5.7 to PWRUP |
| PWRUP_N | 19.2 | 5.4 to PWRUP, 5.3 to IBP_1U, 5.1 to AVSS |
| FASTCHG | 58.9 | 23.1 to AVSS, 14.0 to PWRUP, 9.5 to PRECHG |
| AMB_MODE | 59.1 | 22.1 to AMB_SAMPLE, 20.9 to AVSS, 9.2 to PRECHG |
| AMB_SAMPLE | 58.0 | 34.9 to AVSS, 22.1 to AMB_MODE |

AVSS counts the substrate. The 0.5 fF between VIN and VOUT adds to Cf (3.1 pF at tt), and the 74 fF on VIN to the 15 pF photodiode, so neither moves the loop. Most of the 22.5 fF that VIN gained with JPT_AMB is the longer trunk, since the front end grew by the block's height. The table is from the run of the script that wrote design/jpt_top_wires.sp as committed, and the checks below are on the GDS and LEF of that run.

## Checks

The kit's KLayout deck (BEOL rules, one thread) on the wiring alone, build/layout/JPT_TOP_WIRES.gds, marks only 28 met3 areas under the minimum (m3.6). Each is the met3 pad of a via3 that lands on a block's spine, which completes its area in the front end. On the whole front end, build/layout/JPT_TOP.gds with the four blocks, the same deck with its BEOL rules finds no violation, so the wiring clears the blocks' own metal. Its FEOL rules were not run on the whole front end, and each block passes them in its own configuration. The front end has no LVS of its own, and each block has its own in its configuration. OpenROAD reads the LEF after the kit's technology LEF and finds JPT_TOP at 290.12 um x 739.68 um with its eleven pins. The LEF has not been compared with the GDS by a tool.

