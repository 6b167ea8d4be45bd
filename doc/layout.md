# JPT_CORE layout

The drawn core holds JPT_BIAS and JPT_OTA with Cc and Rz. It is written by one gdstk script, which reads the devices and their nets from design/jpt_bias.sp and design/jpt_ota.sp and places them by name. It is built with

    python3 layout/jpt_core_layout.py --out build/layout/JPT_CORE.gds

The script is deterministic and writes GDS only under build/. The picture in doc/layout_core.png is rendered from that file with `klayout -zz -r layout/render.py -rd gds=build/layout/JPT_CORE.gds -rd png=doc/layout_core.png`.

![JPT_CORE](layout_core.png)

## Floorplan

The core is 128.8 um wide and 163.8 um high (21,098 um2). From the bottom up it contains:

- a column of fourteen res_high_po units (the ten degeneration units, three dummies and Rz) beside the MIM array of Cc,
- four NMOS rows in the substrate,
- four rows of the input pair in their own n-well, tied to TAIL,
- eight PMOS rows in the AVDD n-well.

A column of met3 spines runs along the left edge, one spine per net. The eight ports are labelled on their spines (met3 pin layer), and the spines of VIN, VCM, OUT1, DIODE and ZERO sit next to the rows to keep their runs short.

## Unit transistor and rows

Every MOS is one cell, a unit of two fingers with W = 1 um and L = 1 um around a 0.29 um drain, so the drawn junctions equal the ad, as, pd and ps of the schematic. The two gates are joined by a poly bar and contacted once. Units stand in rows with all gates vertical. The diffusion is broken between units, gates repeat at 1.29 um inside a unit and at 1.85 um across a unit border, and each row ends in a dummy poly line at the border spacing on both sides. Each dummy runs down to a poly contact beside the row's tap strip and is tied to the row's body (AVSS or the well net), so no poly floats in the extracted netlist.

Rows are drawn in pairs that face each other across one drain and gate channel. The upper row is turned by 180 degrees and shifted by 0.46 um, so its stubs fall between those of the lower row. Sources go to a channel on the outer side of each row, next to its tap strip.

In the load, the input pair and the output stack, units above each other are the same device, and the drain stubs that run side by side carry one net. The two pairs that hold the bias, the clamps and MNO are mixed. Of the 240 columns in which two units stand above each other, 44 hold different devices (16 in rows 3 and 4, 28 in rows 9 and 10), and in 43 of these the two drain stubs carry different nets. We counted the columns again after the load rows were reordered, in build/layout/JPT_CORE.gds as written by the script, from the spines that the tracks under each unit's stubs run to.

| Rows | Well | Contents (units) |
|---|---|---|
| 1, 2 | substrate | mirror load, MNLD and MNLO in ABBA groups on the left half and BAAB groups on the right (32 each) |
| 3 | substrate | MNO (8), bias mirror MNBP, MNBPC, MNREF (20) |
| 4 | substrate | the five NMOS clamps and the inverter's NMOS, bias mirror (20) |
| 5 to 8 | TAIL | input pair, MPIN and MPCM in ABBA groups (128) |
| 9 to 16 | AVDD | MPT (20), bias PMOS with the inverter's PMOS and the four PMOS clamps (26), MPO and MPOC alternating (200) |

The PMOS clamps of the two cascode sources, MSBPS on BP_SRC and MSOS on OUT_SRC, stand in the middle of row 9 beside MSBP and MSBPC. BP_SRC, OUT_SRC and PWRUP already had tracks in the channel of rows 9 and 10, so the two units add no track and the core keeps its size.

## Matching

The matched devices are arranged so that a linear gradient across the core and the etch and stress effects at the end of a row fall equally on both halves of each pair.

- Input pair (rows 5 to 8). Rows 5 and 6 use ABBA groups and rows 7 and 8 use BAAB groups. Each row is symmetric about its centre, so a linear gradient along the rows cancels. The two row pairs swap the devices, so a gradient across the rows cancels too, and each device closes four of the eight row ends.
- Mirror load (rows 1 and 2). Both rows hold four ABBA groups on the left half and four BAAB groups on the right, with MNLD as A. The right half is the left half mirrored with the devices swapped, so a linear gradient along the row and any gradient symmetric about its centre cancel, and every row ends once on MNLD (left) and once on MNLO (right). Both rows have the same order, so each device has 16 units in each row and a gradient across the rows cancels as well.
- Degeneration resistors. RSD0 to RSD4 (D) and RSO0 to RSO4 (O) stand in the order D O D O O, dummy, D O D D O from the bottom. Five units of each string cannot share a centroid in ten places in a row, because the places add up to an odd number, so a dummy takes the middle place and both centroids fall on it. A linear gradient up the column then cancels exactly. Dummies also close both ends, so every degeneration unit has a resistor on each side, and each string has one unit beside an outer dummy and one beside the middle dummy. Rz stands above the top dummy, outside the matched group.
- MNREF sits in the middle of the bias mirror rows, between MNBPC and MNBP.

The resistors need the same care as the load transistors. With about 49 kOhm under each load device at 5.5 uA and gm/ID 22, gm R is about 5.9, so the resistors set most of the match of the mirror. The three dummy resistors are tied to AVSS at both ends. They are listed in design/jpt_ota.sp, from which the script places them. Note that LVS drops a resistor with both ends on one net, so it counts the dummies (40 devices instead of 37) but does not check them.

The two load rows keep the same order, so the units stacked in each column stay one device and DIODE never runs beside OUT1 in the shared channel. Row 2 in BAAB order against row 1 was also extracted (`signoff run signoff/jaspulsetia_core.toml -j 2`). It added 2.4 fF between DIODE and OUT1 and read 5.41 MHz at ss_hot instead of 5.42 MHz.

### Offset

The extracted netlist contains capacitance only, so the arrangement of rows and resistors does not show up in a DC offset. Only the kit's mismatch draws move the operating point. tb_offset solves the same operating point twice in one run. The first gives vos_mv with the run's mismatch sample, and the second gives vos_sys_mv after the kit's mismatch switch MC_MM_SWITCH is set to 0 and the circuit is reloaded. vos_sys_mv reads the same in every sample, which shows that the second operating point is free of mismatch.

The figures below come from `signoff sim signoff/jaspulsetia.toml tb_offset --corner tt -j 2` (30 samples) on the extracted core, with JPT_VCM and JPT_FB as schematics.

| Figure | Value |
|---|---|
| vos_mv, 3 sigma about the mean | -2.56 to +2.78 mV |
| vos_mv, sigma | 0.891 mV |
| vos_sys_mv | 0.030 mV in every sample |

With 100 samples (`--samples 100`) the same bench reads sigma 0.902 mV and 3 sigma from -2.67 to +2.74 mV. The layout before the load and the resistors were reordered read sigma 0.683 mV and 3 sigma from -2.00 to +2.10 mV with 100 samples, and the same vos_sys_mv. A C-only netlist cannot carry a placement into a DC figure, so the difference can only come from which mismatch draw each extracted device receives. It is larger than the spread of 100 samples would suggest, and its cause is not yet known.

## Wells

Every transistor diffusion is at least 3 um from any n-well edge, inside and outside the wells, and the two n-wells are exactly 1.27 um apart, the kit's minimum n-well spacing. Both figures were measured in build/layout/JPT_CORE.gds as written by the script (least diffusion to well edge 3.000 um over all 492 units, well gap 1.270 um). Each row has its own tap strip (ptap to AVSS in the substrate, ntap to the well net inside a well) on its source side.

## Passives

The res_high_po units are drawn straight, w = 1.41 um and l = 41.5 um between the contact heads, with the heads and markers of the PDK's own device. The eight MIM units (10 um x 10 um) share one met3 plate on VOUT, and their met4 top plates are joined to ZERO. Note that Magic extracts about 9.5 fF between the plates of each MIM unit beside the device itself (a unit from the PDK's own generator shows the same), so the extracted core has 79 fF between VOUT and ZERO in parallel with Cc.

## Wiring and the OTA

Each terminal leaves its unit on a met1 stub and drops a via onto its net's met2 track. Tracks are 1 um apart and run to the spines. The first extraction lost a fifth of the GBW at ss_hot (6.2 MHz on the schematic, 4.9 MHz extracted), mostly through the wiring of the mirror node DIODE and the first-stage output OUT1. We recovered most of it by:

- placing DIODE and OUT1 on outer tracks, never next to each other,
- sharing one channel between two rows, which halves the track length,
- stacking units of the same device in a pair of rows,
- drawing the 0.29 um drain instead of a drain as wide as the border gap.

The remaining loss is 13 to 14% at every corner and comes from the wiring of DIODE (152 fF), OUT1 (135 fF) and VOUT (295 fF, 79 fF of it to ZERO). The core's own testbench (benches/tb_core.sp) measures the OTA open loop with the 2 pF ADC load, and closes the loop for DC only.

| Corner | GBW schematic (MHz) | GBW extracted (MHz) | A0 extracted (dB) |
|---|---|---|---|
| tt | 7.78 | 6.72 | 85.5 |
| ss_cold | 7.39 | 6.36 | 86.4 |
| ss_hot | 6.23 | 5.42 | 81.9 |
| ss_hot_lowrc | 7.40 | 6.45 | 81.3 |
| ff_hot | 6.88 | 5.92 | 83.8 |

## Sign-off

The results come from `signoff run signoff/jaspulsetia_core.toml -j 2` on the layout above, with the reordered load and resistor column, which ends SIGNOFF PASS. The rows ota_gbw (at least 5 MHz) and ota_a0 (at least 70 dB) hold at every corner on the extracted netlist. The extracted columns of the GBW table and the wiring figures above come from the same run, and the schematic column from `signoff sim signoff/jaspulsetia_core.toml tb_core --schematic` at each corner.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 40 merged devices and 8 ports match |
| Extraction, C only | 2,699 fF of wiring |
| ota_gbw, worst corner | 5.42 MHz at ss_hot |
| ota_a0, worst corner | 81.3 dB at ss_hot_lowrc |
| Planted fault layout_stub_via | caught by LVS |

The planted fault (tests/faults/layout_stub_via.patch) draws the via of a stub only where the stub runs upwards. The source stubs of the upright rows and the drain and gate stubs of the turned rows then float, and LVS fails.

Antenna rules and density are not checked on this block.
