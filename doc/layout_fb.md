# JPT_FB layout

The feedback network JPT_FB is drawn by layout/jpt_fb_layout.py, which reads the Rf string and the MIM count from design/jpt_fb.sp and uses the res_high_po and MIM unit cells of the core script. It is built with

    python3 layout/jpt_fb_layout.py --out build/layout/JPT_FB.gds

and the picture is rendered with `klayout -zz -r layout/render.py -rd gds=build/layout/JPT_FB.gds -rd png=doc/layout_fb.png`.

![JPT_FB](layout_fb.png)

## Floorplan

The block is 110.6 um wide and 38.8 um high (4,290 um2). The Cf array is placed on the left and the Rf row on the right, inside a ptap guard ring. The port straps of VIN and VOUT run in a 4 um channel between the two.

| Port | Layer | Place |
|---|---|---|
| VIN | met3 strap | channel, from the first Rf unit down to the bottom edge |
| VOUT | met3 strap | channel, from the last Rf unit up to the top edge |
| AVSS | met3 strap | right edge, over the guard ring, full height |

## Rf row

The ten string units are stacked at 3.0 um pitch, each drawn straight along x with w = 1.41 um and l = 41.5 um. A dummy unit at each end gives every string unit a neighbour at the same pitch. Both heads of each dummy are strapped on met1 to the guard ring, so the dummies sit on AVSS.

The string is a serpentine. Adjacent heads are joined by met1 straps that alternate between the right and left ends, so RF_1 is on the right, RF_2 on the left and so on. With an even number of units, VIN (unit 1) and VOUT (unit 10) both end on the left, next to the channel and 27 um apart.

The guard ring is 1.2 um outside the rpm of the row, is contacted to met1 along its whole length and carries the resistor bodies to AVSS. The dummies are not in design/jpt_fb.sp, because the LVS of signoff drops a resistor with both ends on one net. The extracted netlist keeps them, with no effect on the block.

## Cf array

The fifteen 10 um x 10 um MIM units stand in five columns and three rows at 11.5 um pitch on one met3 bottom plate (56.4 um x 33.4 um). Their met4 top plates are joined by met4 bars between the columns of each row and between the rows of the first column.

The top plates are on VIN and the bottom plate on VOUT, as in the schematic, which lists the top plate first. The bottom plate couples to the substrate over its whole area, and that capacitance is better placed on VOUT, which the OTA drives, than on the photodiode node. Note that Magic extracts about 9.5 fF between the plates of each unit beyond the device itself, which is 142 fF over the array.

## Wiring

VIN leaves the top plates of the lower right unit on a met4 bar level with Rf unit 1, drops by via3 onto its met3 strap and reaches the unit's head on met2. VOUT leaves the bottom plate on met3 level with unit 10 and reaches its head the same way. The two straps then run to opposite edges, so VIN and VOUT never run side by side.

Any other met3 must be 1.2 um from the bottom plate and 1.34 um from capm (capm.2b_a in the KLayout deck, capm.11 in Magic's), even when it is on VOUT. The straps are therefore 1.5 um from the plate, and the VOUT strap joins the plate without a notch, from the height of unit 10 to the plate's top edge.

The extraction (C only) gives 205 fF of wiring:

| Between | fF |
|---|---|
| VIN and VOUT | 150, of which about 142 between the MIM plates |
| VOUT and AVSS | 33 |
| VIN and AVSS | 8.6 |
| each string node and AVSS | 1.3 to 1.5 |

## Figures at each corner

The testbench benches/tb_fb.sp drives VIN with an AC test current, holds VOUT at VDD/4 and takes Rf and Cf from the admittance at 1 kHz. The extracted columns come from `signoff run signoff/jaspulsetia_fb.toml -j 2`, and the schematic columns from `signoff sim signoff/jaspulsetia_fb.toml tb_fb --schematic -j 1`. Rf is the same in both, since the extraction adds no resistance.

| Corner | Rf (kOhm) | Cf schematic (pF) | Cf extracted (pF) | Pole schematic (kHz) | Pole extracted (kHz) |
|---|---|---|---|---|---|
| tt | 98.36 | 3.11 | 3.27 | 520 | 494 |
| ss_cold | 109.69 | 3.54 | 3.70 | 410 | 392 |
| ss_hot | 114.72 | 3.54 | 3.70 | 392 | 375 |
| ss_hot_lowrc | 85.96 | 2.72 | 2.88 | 681 | 643 |
| ff_hot | 116.52 | 3.54 | 3.70 | 386 | 369 |

The extracted Cf is 0.16 pF higher at every corner, so the pole 1/(2 pi Rf Cf) is 4 to 6% lower on the layout.

## Sign-off

`signoff run signoff/jaspulsetia_fb.toml -j 2` ends SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | 11 devices and 3 ports match |
| Extraction, C only | 205 fF of wiring |
| rf_1k, \|Z\| from VIN to VOUT at 1 kHz, extracted block | 85.96 to 116.52 kOhm, worst 116.52 at ff_hot (limits 80 and 120) |
| Planted fault layout_fb_open_strap | caught by LVS |

The planted fault (tests/faults/layout_fb_open_strap.patch) stops the strap loop one unit early. The strap between units 9 and 10 is missing, the string is open between VIN and VOUT, and LVS finds two unmatched resistor ends.

Antenna rules and density are not checked on this block.
