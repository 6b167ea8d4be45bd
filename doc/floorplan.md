# Floorplan of the front end

The three drawn blocks are placed as they would be integrated by layout/jpt_top_layout.py, which reads their GDS from build/layout, joins their pins and writes the front end JPT_TOP with its LEF and the wire loads of the nets between the blocks. `make layout` runs it after the blocks:

    python3 layout/jpt_top_layout.py --out build/layout/JPT_TOP.gds --lef build/layout/JPT_TOP.lef --loads design/jpt_top_wires.sp

![JPT_TOP](layout_top.png)

## Placement

JPT_VCM sits at the bottom, JPT_CORE above it and JPT_FB on top, with 10 um between them, all aligned on their left edges. The core and the reference have their pins on met3 spines along their left edges, so one routing channel on the left serves both. JPT_FB has its pins on straps at its bottom (VIN), top (VOUT) and right edge (AVSS), and each of them leaves the block on met4 before it turns towards the channel.

The front end is 286.1 um x 510.5 um. The sequencer is not part of this floorplan. It is placed with the digital logic of the chip, and FASTCHG and PRECHG keep their wire estimates of 20 fF in JPT_IP.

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
| 7 to 10 | PWRUP_N, PWRUP, FASTCHG, PRECHG | logic, farthest from VIN |

Every net of JPT_TOP ends in a met3 pin at the bottom edge of the front end, and the LEF (build/layout/JPT_TOP.lef) gives those pins and each block's area as an obstruction on li1 to met4.

## Wire loads

The wiring alone (trunks, stubs and vias, without the blocks) is extracted by Magic with capacitance only, and design/jpt_top_wires.sp is written from it as the subcircuit JPT_TOP_WIRES, which JPT_TOP instantiates. It replaces the estimates of 30 fF on VCM and 20 fF on PWRUP_N of the schematic top. The coupling of the stubs to the blocks' own wiring beneath them is not in this extraction. A stub crosses the other spines at right angles on the layer above, over 0.4 um x 0.4 um at each crossing.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VIN | 51.7 | 49.9 to AVSS, 0.5 to IBP_1U, 0.4 to VOUT |
| VOUT | 56.9 | 39.9 to AVSS, 15.8 to AVDD |
| VCM | 43.3 | 14.1 to AVDD, 13.3 to IBP_1U, 12.3 to AVSS |
| IBP_1U | 37.1 | 13.3 to VCM, 12.8 to AVSS, 5.6 to PWRUP |
| PWRUP_N | 18.9 | 5.4 to AVSS, 5.4 to PWRUP, 4.3 to IBP_1U |

AVSS counts the substrate. The 0.4 fF between VIN and VOUT adds to Cf (3.1 pF at tt), and the 50 fF on VIN to the 15 pF photodiode, so neither moves the loop. The table is from the run of the script that wrote design/jpt_top_wires.sp as committed.

## Checks

The kit's KLayout deck (BEOL rules, one thread) on the wiring alone, build/layout/JPT_TOP_WIRES.gds, marks only 20 met3 areas under the minimum (m3.6). Each is the met3 pad of a via3 that lands on a block's spine, which completes its area in the front end. On the whole front end, build/layout/JPT_TOP.gds with the three blocks, the same deck with its BEOL rules finds no violation, so the wiring clears the blocks' own metal. Its FEOL rules were not run on the whole front end, and each block passes them in its own configuration. The front end has no LVS of its own, and each block has its own in its configuration. OpenROAD reads the LEF after the kit's technology LEF and finds JPT_TOP at 286.12 um x 510.48 um with its nine pins. The LEF has not been compared with the GDS by a tool.

