# JPT_AMB layout

The ambient-light cancellation JPT_AMB is drawn by layout/jpt_amb_layout.py. The script reads the devices and their nets from design/jpt_amb.sp and places them by name. It uses the unit cells, transistor rows and spine router of layout/jpt_core_layout.py and the resistor columns of layout/jpt_vcm_layout.py. It is built with

    python3 layout/jpt_amb_layout.py --out build/layout/JPT_AMB.gds

and the picture is rendered with `klayout -zz -r layout/render.py -rd gds=build/layout/JPT_AMB.gds -rd png=doc/layout_amb.png`.

![JPT_AMB](layout_amb.png)

## Floorplan

The block is 251.7 um wide and 221.1 um high (55,660 um2). A column of met3 spines runs along the left edge, one for each net that meets a transistor or a MIM array or leaves a resistor column, with VCP and HOLD nearest the rows. HOLD has the static VCP beside it, because the servo output, which falls by up to 1.3 V after the hold, coupled into the held gate from the next spine (doc/failures.md). Four resistor columns fill the lower part of the block. The transistor rows stand above them, and the two MIM arrays beside the rows.

| Place | Contents (units) |
|---|---|
| column 1 | degeneration of the servo pair, RDA and RDB (4), padded by dummies, and the cascode bias chain RCN (8) |
| column 2 | degeneration of the source and of its replica, RS and RREP (12), a dummy in the middle and at each end, the null path RN (10) above with its end dummies |
| column 3 | the cascode bias chain RCP (8) with its end dummies |
| column 4 | the floor RFL (18) with its end dummies |
| MIM arrays | XCH (20) on a bottom plate on AVDD, XCSHARE (10) above it on a plate on AVSS, four units a row |
| rows 1 to 3 | NMOS in the substrate |
| rows 4 to 9 | PMOS in the AVDD n-well |

## Resistor columns

The columns are those of JPT_VCM: straight units at a 3.0 um pitch in a ptap ring, the nodes of a chain alternating between the two heads, and short met3 channel tracks beside each column. The end dummies are strapped to the ring bars.

The two matched pairs share their arrays unit by unit, and each array has a dummy in the middle whose heads run to AVSS.

| Array | Order from the bottom | Centroids |
|---|---|---|
| servo pair | - - - - A B - B A - - - - (A = RDA, B = RDB) | both on the middle dummy |
| source and replica | S R R S S R - R S S R R S (S = RS, R = RREP) | both on the middle dummy |

With the dummy in the middle both centroids fall on it exactly, so a linear gradient of sheet resistance along the column changes both strings alike. A gradient along x changes every unit alike. The middle dummies and the end dummies have both ends on AVSS, so LVS drops them and they are not in the schematic.

## Transistor rows

The units, dummy poly, tap strips and channels are those of the core. All gates are vertical, every row ends in a dummy poly line at the border spacing on both sides, and each dummy is tied to the row's body.

| Row | Well | Contents (units) |
|---|---|---|
| 1 | substrate | the NMOS of the mode, sample, servo and preset logic, MIBN, MIBD (12) |
| 2 | substrate | MSKA and MSKB in ABBA groups (20) between the two units of MN2D, MCPS, MBN, MN2O (31) |
| 3 | substrate | MCNA and MCNB in ABBA groups (12), MCND, MCNO, the floor switch MFLS, the drain switch MSRCS, the replica's and the preset's NMOS, the NMOS hold switch and its dummy, MNLN |
| 4 | AVDD, LVTN | the servo pair MINA and MINB, ABBA (4) |
| 5 | AVDD | MTAIL (8) on both sides of MLPA and MLPB in ABBA groups (12) |
| 6 | AVDD | MCPA and MCPB in ABBA groups (12), the PMOS of the logic, MIBP (24) |
| 7 | AVDD, LVTN | the source MSRC and its replica MREP in ABBA groups (32) |
| 8 | AVDD | the PMOS hold switch and its dummy, MHOFF, the preset's PMOS, MNLP, the bias PMOS |

Rows 2 and 3 and rows 5 and 6 face each other across one drain and gate channel. The source and the replica stand side by side in one row, so both see the same gradient and the same row ends. The pair, the source and the replica are low-threshold devices, and each of their rows carries the LVTN layer. The hold switch and its dummies sit in rows 3 and 8, next to the source whose gate they drive.

Every PMOS diffusion is at least 3.000 um inside the n-well edge (102 units), and every NMOS diffusion is at least 9.64 um outside it (75 units). Both figures were measured in build/layout/JPT_AMB.gds as written by the script.

## MIM arrays

The hold capacitor XCH has HOLD on its met4 top plates and AVDD on its met3 bottom plate, as the schematic lists them, so the plate under HOLD is the supply that its source is referred to. XCSHARE has SHARE on top and AVSS below. The two bottom plates are 3 um apart. Each array reaches the spines on two met4 straps over the rows, one from the top plates and one from a via3 column on the bottom plate. The rows use no met4, so the straps cross only their met2 tracks. Note that Magic extracts about 9.5 fF between the plates of each MIM unit beside the device itself (doc/layout.md), about 190 fF on HOLD.

## Sign-off

The results come from `signoff run signoff/jaspulsetia_amb.toml` on the drawing of commit 982541f, which ends SIGNOFF PASS. The bench benches/tb_amb_leak.sp holds AMB_MODE, AMB_SAMPLE and FASTCHG low, VIN and VOUT at 0.45 V and IBP_1U at 0.6 V, and prints the magnitude of the current into VIN from an operating point. The figures below are from the extracted block.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 126 devices and 9 ports match |
| Extraction, C only | 3,177 fF of wiring, 476 devices |
| amb_leak, current into VIN with the mode off (at most 1 nA) | worst 0.0049 nA |
| Planted fault layout_amb_standard_pair | caught by LVS |

With the NMOS switch in the source's drain open, what is left is mostly the simulator's gmin across the junctions on VIN.

The planted fault (tests/faults/layout_amb_standard_pair.patch) leaves the LVTN layer out of the pair's unit. MINA and MINB are then standard-threshold devices, and LVS fails.

## Front end at tt

The first drawing of the block (a standard-threshold source, before the changes of doc/failures.md) was run in the whole front end at tt with the mode off: zt_1k 98.34 kOhm, bw 672 kHz, and READY at 1.756 us with the reading 0.730 mV from its final value (tb_ac and tb_wake at tt, extracted front end). The rows of the drawing as it stands are those of `signoff run signoff/jaspulsetia.toml` in CI.

Antenna rules and density are not checked on this block.
