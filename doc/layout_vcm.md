# JPT_VCM layout

The common-mode reference JPT_VCM is drawn by layout/jpt_vcm_layout.py. The script reads the devices and their nets from design/jpt_vcm.sp and places them by name, using the unit cells, the transistor rows and the spine router of layout/jpt_core_layout.py. It is built with

    python3 layout/jpt_vcm_layout.py --out build/layout/JPT_VCM.gds

and the picture is rendered with `klayout -zz -r layout/render.py -rd gds=build/layout/JPT_VCM.gds -rd png=doc/layout_vcm.png`.

![JPT_VCM](layout_vcm.png)

## Floorplan

The block is 261.1 um wide and 267.9 um high (69,954 um2). A column of 32 met3 spines runs along the left edge, one for each net that meets a transistor or a MIM array or leaves a resistor chain. The lower part of the block holds three resistor columns and the MIM arrays, and the transistor rows sit above them.

| Place | Contents (units) |
|---|---|
| column 1 | fast divider (60), a dummy at each end |
| column 2 | VCM string (12) at the foot, VIN divider (48) above, each with its end dummies |
| column 3 | timer chain (40) at the foot, the bias kick's chain (12) above, each with its end dummies |
| MIM arrays | C_VCM (60) in ten rows of six, the timer capacitor (40) above it in seven rows |
| rows 1, 2 | NMOS in the substrate |
| rows 3, 4 | PMOS in the AVDD n-well |

The string stands at the foot of the middle column, beside the fast divider and under the VIN divider.

## Resistor columns

Every unit is drawn straight along x at the core's 3.0 um pitch. Each column sits in a ptap ring whose implant is 1.2 um outside the rpm, with a ring bar between the two arrays of a column. The dummy at each end of an array is strapped on met1 to the bar beside it, so both of its ends are on AVSS. LVS drops a resistor with both ends on one net, which is why the dummies are not in the schematic.

The string and both dividers are laid out in groups of four units, with one unit of the lower section in each group. That unit stands second and third in turn (ULUU, then UULU), and the units of each section keep their series order. A gradient of sheet resistance along the column then changes both sections alike, and the 9 to 3 ratio holds to first order. A gradient along x changes every unit alike, since all units span the same x. Twelve units on one line cannot give the three lower units exactly the centroid of the nine upper ones, so the string keeps the smallest possible offset.

| Array | Centroid of the upper section | Centroid of the lower section | Offset |
|---|---|---|---|
| VCM string | 5.56 | 5.33 | 0.67 um |
| fast divider | 29.51 | 29.47 | 0.13 um |
| VIN divider | 23.50 | 23.50 | 0 |

Centroids are in unit slots from the first unit of the array. In series order the two sections of the string would be 18 um apart.

The nodes of a chain alternate between the left and right heads of the units, so every node lies on one side of its column whatever the order of the units. Each head drops a via1 onto a short met2 stub, which ends on the met3 channel track of its node beside the column. Nodes whose spans do not overlap share a track, and a column needs one to three tracks on each side.

## MIM arrays

Both arrays stand on one met3 bottom plate on AVSS, which is what the schematic asks for, since it lists the top plate first. VCM, the node that must stay quiet, is on the met4 top plates of C_VCM. The grounded bottom plate screens it from the substrate, and the plate's own capacitance to the substrate is on AVSS. The timer's top plates are on TIMER. The top plates of each array are joined by met4 bars between the units and reach their spine on a met4 strap, which crosses the resistor columns above their met3 tracks.

## Transistor rows

The units, dummy poly, tap strips and channels are those of the core. Rows 1 and 2 face each other across one drain and gate channel, as do rows 3 and 4.

| Row | Well | Contents (units) |
|---|---|---|
| 1 | substrate | replica diode MRD (38), with the kick switch MKICK (2) in the middle |
| 2 | substrate | MSN, MHOLD, MFS, MFN, MFTIE, the fast gating NMOS, MTN, MEXN, the precharge gating NMOS, MPTIE, MPN, MPRE (39) |
| 3 | AVDD | MSP, MFSP, MFP, MTP, MEXP (22) |
| 4 | AVDD | the gating PMOS of both dividers, MPP (22) |

Every PMOS diffusion is at least 3.000 um inside the n-well edge (44 units), and every NMOS diffusion is at least 6.64 um outside it (79 units). Both figures were measured in build/layout/JPT_VCM.gds as written by the script.

## Wiring

Each net that leaves a resistor column runs on met2 from its spine to its channel track. These runs use the heights between the units, each height once, so they cross the columns on their way without meeting a stub. The rings reach the AVSS spine the same way, and the bottom plate joins it through a run under the plate's left edge. The nine ports are labelled on the met3 pin layer, each on its spine.

The extraction (C only) gives 3,015 fF of wiring. VCM carries 736 fF, of which 666 fF is to AVSS. Note that Magic extracts about 9.5 fF between the plates of each MIM unit beside the device itself (doc/layout.md), which is about 570 fF on VCM and 380 fF on TIMER. VCM couples 7.7 fF to VIN and 7.9 fF to IBP_1U.

## Sign-off

The results come from `signoff run signoff/jaspulsetia_vcm.toml -j 2`, which ends SIGNOFF PASS. The bench benches/tb_vcm.sp raises PWRUP at 0.2 us with PRECHG and FASTCHG low and 1 pF on VCM, and averages VCM over 5.5 to 6 us, well after the latest timeout (2.3 us after PWRUP, doc/vcm_fb.md). It prints the figures only if every measure found its value and VCM moved less than 0.1 mV since 4.5 to 5 us. The figures below are from the extracted block.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 128 devices and 9 ports match |
| Extraction, C only | 3,015 fF of wiring |
| vcm_ratio, VCM / AVDD (at least 0.2475, at most 0.2525) | 0.249520 to 0.251209, worst 0.251209 at ss_hot_lowrc |
| Planted fault layout_vcm_dummy_strap | caught by LVS |

| Corner | VCM / AVDD | VCM (V) |
|---|---|---|
| tt | 0.250238 | 0.4504 |
| ss_cold | 0.249520 | 0.4242 |
| ss_hot | 0.250975 | 0.4267 |
| ss_hot_lowrc | 0.251209 | 0.4271 |
| ff_hot | 0.251095 | 0.4771 |

The planted fault (tests/faults/layout_vcm_dummy_strap.patch) straps every dummy to the slot below it. The dummy at the top of each array then lies across the unit under it instead of reaching the ring bar, and LVS finds the extra resistors.

Antenna rules and density are not checked on this block.
