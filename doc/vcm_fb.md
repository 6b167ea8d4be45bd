# Common-mode reference and feedback network

JPT_VCM and JPT_FB hold most of the passives of the front end. Both are built from the project's res_high_po unit (w = 1.41 um, l = 41.5 um, 9.84 kOhm at tt) and cap_mim_m3_1 unit (10 um x 10 um, about 0.2 pF), with unit transistors as switches. Both are drawn, and doc/layout_fb.md and doc/layout_vcm.md describe their layouts.

## JPT_VCM

VCM is the tap of a 12-unit res_high_po string, nine units above and three below, so it sits at AVDD/4. The string is switched at both ends and decoupled by C_VCM, 60 MIM units from VCM to AVSS. Around it the block holds everything that brings the front end from power-down to a working loop within the precharge window. Its netlist is typed out by design/jpt_vcm_netlist.py, because most of it is regular resistor strings.

- The top switch (PMOS, gate PWRUP_N) has three units and the bottom switch (NMOS, gate PWRUP) has two. Their on-resistance (3.0 and 1.05 kOhm at tt) keeps the 9 to 3 ratio of the sections, and VCM lands at 0.450 V at tt.
- The Thevenin resistance at VCM is 22.9 kOhm at tt. With C_VCM (12.4 pF at tt, 10.7 pF with low passives) and the 1 pF outside load, the slow time constant is 0.31 us.
- The fast divider is five copies of the string with their switches (five units per resistor position, 15 and 10 switch units), powered while FASTCHG is high. It draws about 74 uA at tt (hand calculation from the string's resistance). Eight copies held the reading 0.4 mV closer at ff_hot with JPT_VCM as a schematic but cost 0.05 nJ a reading at tt (doc/failures.md). A CMOS pair of two units each connects its tap FAST_MID to VCM.
- The VIN divider is four copies of the string, powered while PRECHG is high. A two-unit NMOS connects its tap PRE_MID to VIN.
- While PRECHG is high, a replica of the core's reference diode (38 NMOS units fed by 12 res_high_po units from PRE_TOP, about 10 uA at tt) drives IBP_1U through a two-unit switch. The replica runs at the reference's 0.25 uA a unit, so IBP_1U reaches its final voltage at once and does not move when the switch opens.
- Each divider is switched by a NAND of its enable and LIVE followed by three inverters. As the enable falls, the output switch opens first, then the head together with a one-unit tie of the head to AVSS, then the foot. The idle dividers therefore rest at AVSS, and C_VCM and VIN never see a divider being shut.
- LIVE is the inverse of a res_high_po and MIM timer (40 units, 390 kOhm, and 40 units, 8 pF) that charges from PWRUP. If CLK stops with PWRUP high, the timer ends both enables 1.2 to 2.3 us after PWRUP, which is later than the counted fall of FASTCHG (at most 0.75 us) at every corner. PWRUP low discharges it.
- While PWRUP is low, both string switches are off, a unit NMOS (gate PWRUP_N) holds VCM at AVSS and the timer is discharged, so every wake-up starts from one state.

### Hand-over

PWRUP raises PRECHG and FASTCHG at once. During PRECHG (one count after the release, 0.255 to 0.375 us after PWRUP) the VIN divider takes the photodiode from its power-down clamp towards VCM and the bias kick wakes the OTA (0.24 us after PWRUP at ff_hot, 0.38 us at ss_cold in tb_wake with JPT_VCM as a schematic, so at the slow corners just after the earliest release). The VIN switch is weak enough that the loop, once awake, drives most of the photocurrent into Rf, so VOUT is on its way to its final value when PRECHG falls. From then on VIN has no path but Rf, and the loop settles VOUT while VCM is still held by the fast divider. FASTCHG falls three counts later (0.63 to 0.75 us), when VCM has settled, and only the channel charge of the CMOS switch is left on C_VCM.

FAST_CYCLES was chosen on the whole circuit. With three counts the fast divider costs 0.027 nJ less a reading at tt, but VCM has less time and the worst error at READY was about the same (tb_wake grid on the extracted core at ss_cold, ss_hot and ff_hot), so we kept four for margin. Two counts would open the VCM switch at 0.38 us, before VCM settles at the slow corners.

| Event | Edge | Time after PWRUP |
|---|---|---|
| PRECHG falls | 3 | 0.255 to 0.375 us |
| FASTCHG falls | 6 | 0.63 to 0.75 us |
| READY rises | 15 | 1.755 to 1.875 us |
| Timeout, CLK stopped only | none | 1.2 to 2.3 us |

### Noise

The string's thermal noise reaches VCM almost unfiltered at 10 kHz, because the C_VCM pole lies near 520 kHz at tt. Filtering it at 10 kHz would take several hundred pF, and a lower string resistance would exceed the 15 uA current budget. The dividers, the kick and the timer are off or idle while the front end is awake and settled, so they add only junctions and leakage at VCM, VIN and IBP_1U. The VCM noise is part of the input-referred noise of tb_noise at every corner. It was not run again on its own after the block changed.

### Power-down

With PWRUP, PRECHG and FASTCHG low, every path from AVDD to AVSS in the block has at least one off unit in series, and every node is held at a rail. tb_pd prints the voltages of the block's dividers, REPLICA and TIMER at the end of its run, next to the powered-down AVDD current of the whole IP.

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | string, dividers, timer, gates and switch bodies |
| PWRUP | input | high enables the string and the timer |
| PWRUP_N | input | complement of PWRUP from JPT_BIAS, high holds VCM at AVSS and discharges the timer |
| FASTCHG | input | high connects C_VCM to the fast divider, from the sequencer |
| PRECHG | input | high connects VIN to the VIN divider and IBP_1U to the replica, from the sequencer |
| IBP_1U | inout | the core's reference gate, held by the replica during PRECHG |
| VCM | output | AVDD/4 to the OTA's non-inverting gate, at most 1 pF of outside load |
| VIN | inout | photodiode node, taken to PRE_MID during PRECHG |

## JPT_FB

Rf is ten res_high_po units in series with their bodies on AVSS, and Cf is 15 MIM units across it.

- Rf is 98.4 kOhm at tt. Over the corners and crossings it spans 82.2 kOhm (ss, low passives, 0 C) to 116.5 kOhm (ff, high passives, 85 C). The unit was chosen so that this spread sits centred between the 80 and 120 kOhm limits of the product specification's transimpedance row, which leaves 2.7 % and 3.0 % at the two ends.
- Cf is 3.07 pF at tt, 3.49 pF with high passives and 2.68 pF with low passives. The loop has its least phase margin with low passives at 85 C, and the design review of the architecture found 52 to 54 degrees there with Cf at 2.5 pF. Fourteen units would give 2.50 pF at that corner, so we use fifteen.
- The RC corner of the network is 1/(2 pi Rf Cf), which is 395 kHz at ss_hot with both passives high.

The figures above are from the schematic. The drawn block adds 0.16 pF to Cf at every corner, mostly the coupling of the MIM plates, and the wiring between the blocks puts 52 fF on VIN and 57 fF on VOUT (doc/layout_fb.md, doc/floorplan.md).

| Port | Direction | Description |
|---|---|---|
| VIN | inout | OTA inverting input and photodiode cathode |
| VOUT | inout | OTA output |
| AVSS | supply | res_high_po body |

## Results

The Rf and Cf spread below comes from standalone decks of JPT_FB (schematic) at each corner and crossing, run when the block was first built. JPT_FB has not changed since. The wake-up figures of JPT_VCM within the whole circuit are in doc/datasheet.md.

### Rf and Cf spread

Rf is taken from the operating point and Cf from the imaginary part of the network's transadmittance at 100 kHz. The transimpedance of the network alone at 1 kHz equals Rf to four digits, so the margins apply to zt_1k before the loop's own error.

| Corner | Process, supply, temperature, passives | Rf (kOhm) | Change from tt | Cf (pF) | Margin to 80 kOhm | Margin to 120 kOhm |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, typical | 98.36 | 0.0 % | 3.069 | 22.9 % | 22.0 % |
| ss_cold | ss, 1.7 V, 0 C, high | 109.69 | +11.5 % | 3.485 | 37.1 % | 9.4 % |
| ss_hot | ss, 1.7 V, 85 C, high | 114.72 | +16.6 % | 3.485 | 43.4 % | 4.6 % |
| ss_hot_lowrc | ss, 1.7 V, 85 C, low | 85.96 | -12.6 % | 2.682 | 7.4 % | 39.6 % |
| ff_hot | ff, 1.9 V, 85 C, high | 116.52 | +18.5 % | 3.486 | 45.7 % | 3.0 % |
| crossing | ss, 1.7 V, 0 C, low | 82.19 | -16.4 % | 2.682 | 2.7 % | 46.0 % |
| crossing | ff, 1.7 V, 85 C, high | 116.52 | +18.5 % | 3.486 | 45.7 % | 3.0 % |
| crossing | ff, 1.9 V, 0 C, low | 83.48 | -15.1 % | 2.682 | 4.4 % | 43.7 % |
| crossing | ff, 1.9 V, 85 C, low | 87.31 | -11.2 % | 2.682 | 9.1 % | 37.4 % |
| crossing | ff, 1.9 V, 0 C, typical | 97.89 | -0.5 % | 3.069 | 22.4 % | 22.6 % |

The margin to 80 kOhm is zt / 80 kOhm - 1 and the margin to 120 kOhm is 120 kOhm / zt - 1. The supply does not enter the passive models, so the ff rows at 1.7 V and 1.9 V with high passives at 85 C agree.

Mismatch was not run on either block.

## Supply rejection

The ADC reads VOUT - VCM. VCM is AVDD/4 and the loop holds VIN on it, so supply ripple reaches the 15 pF photodiode, and the photodiode's displacement current returns through Rf || Cf. The reading then carries Zf jw Cpd vAVDD / 4, which grows by 20 dB a decade until the loop runs out of bandwidth. VOUT alone follows VCM and rejects the supply by only about 12 dB at low frequency.

tb_psrr holds the front end awake without light and feeds AVDD through 10 Ohm, which stands for the output resistance of an on-chip regulator and its rail. The AC source sits on the supply, and IBP_1U stays on its own bench supply. The figure is 20 log |vAVDD / (VOUT - VCM)|, with vAVDD taken at the block's AVDD pin, so a larger figure is a better rejection. The table comes from `signoff sim signoff/jaspulsetia.toml tb_psrr --corner CORNER -j 1`, one run a corner, with the extracted core and the schematics of JPT_VCM and JPT_FB.

| Corner | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | VOUT alone at 100 kHz (dB) |
|---|---|---|---|---|---|
| tt | 52.35 | 32.37 | 12.58 | 4.62 | 8.29 |
| ss_cold | 51.32 | 31.34 | 11.71 | 7.41 | 7.70 |
| ss_hot | 50.91 | 30.98 | 11.36 | 8.10 | 7.49 |
| ss_hot_lowrc | 53.33 | 33.33 | 13.43 | 1.55 | 8.67 |
| ff_hot | 50.95 | 31.01 | 11.42 | 8.25 | 7.60 |

At tt the figures lie within 0.5 dB of the hand estimate (52.8 dB at 1 kHz, 12.8 dB at 100 kHz). The rejection is least near the loop's bandwidth, 2.5 dB at 560 kHz at tt and 0.6 dB at 710 kHz at ss_hot_lowrc, whose loop has the widest bandwidth and the least phase margin. The row psrr_100k holds the 100 kHz figure to at least 11 dB at every corner, 0.36 dB under the worst figure reached (ss_hot). With JPT_FB and JPT_VCM drawn and extracted the 100 kHz figures move by less than 0.05 dB (doc/datasheet.md, supply rejection). doc/psrr.png shows the curves from `signoff sim signoff/jaspulsetia.toml tb_psrr -j 1`, the same setup at all five corners.

### Tolerated ripple

The ripple amplitude on AVDD that moves the reading by 4 mV is 4 mV divided by the rejection, taken as a ratio.

| Frequency | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| 1 kHz | 1.66 V | 1.47 V | 1.40 V | 1.86 V | 1.41 V |
| 10 kHz | 166 mV | 148 mV | 141 mV | 186 mV | 142 mV |
| 100 kHz | 17.0 mV | 15.4 mV | 14.8 mV | 18.8 mV | 14.9 mV |
| 1 MHz | 6.8 mV | 9.4 mV | 10.2 mV | 4.8 mV | 10.3 mV |

At 1 kHz the figures exceed the whole supply range, so ripple there does not limit the reading. Near 710 kHz at ss_hot_lowrc, 4.3 mV of ripple is enough for a 4 mV error.

### Decision

We keep the reference at AVDD/4 without a filter. The plan's candidate was tried as a low-pass inside the string, because that keeps the 9 to 3 ratio and with it FAST_MID equal to the final VCM. The trial had two parts:

- 200 MIM units (0.020 mm2, 41 pF at tt) from UPPER_6 to AVSS. UPPER_6 is the middle of the string and has the highest source resistance that the string offers, about 30.5 kOhm at tt.
- A CMOS pair of eight units each from UPPER_6 to the fast divider's FAST_UPPER_6, closed with the VCM switch, so that the fast divider charged the new capacitor together with C_VCM.

The trial's rejection of VOUT - VCM (tb_psrr at each corner, extracted core, JPT_VCM and JPT_FB schematics):

| Corner | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Change at 100 kHz (dB) |
|---|---|---|---|---|---|
| tt | 52.36 | 32.40 | 14.92 | 18.94 | +2.34 |
| ss_cold | 51.33 | 31.40 | 14.99 | 22.64 | +3.28 |
| ss_hot | 50.92 | 31.04 | 14.88 | 22.82 | +3.51 |
| ss_hot_lowrc | 53.33 | 33.36 | 15.01 | 14.49 | +1.58 |
| ff_hot | 50.96 | 31.08 | 14.95 | 23.40 | +3.53 |

We did not keep it, for these reasons:

- The gain is small where it matters. It is 1.6 to 3.5 dB at 100 kHz and under 0.1 dB at 1 and 10 kHz, and only near 1 MHz does it reach 13 to 15 dB.
- The string's resistance is fixed by its 15 uA budget and by the VCM noise at 10 kHz, so no node offers much more than 30 kOhm. A gain of 10 dB at 100 kHz would take about 800 units (0.08 mm2), and filtering at 10 kHz would take nanofarads (hand calculation on the string's RC ladder).
- The wake-up broke. The fast divider left the new node short, and at ss_cold VCM was 35 mV under its final value at READY and still rising when the 4 us run ended. The reading VOUT - VCM at READY was about 37 mV off (118.7 kOhm against 109.3 kOhm at 4 uA, 144.7 against 108.1 kOhm at 1 uA), and a reading cost 0.352 nJ against 0.322 nJ (tb_wake at ss_cold, trial against the present circuit, extracted core).
- Charging 41 pF to within 1 mV in about 0.5 us needs a path of about 1.8 kOhm, a divider of some 17 string copies drawing about 250 uA while FASTCHG is high. That is about 0.28 nJ a reading besides the 0.067 nJ that the 41 pF take at tt, where a reading costs 0.387 nJ against a goal of 0.4 nJ.

Note that the tb_wake rows still passed in the trial (read_2us worst 3.05 mV at ss_cold, against 1.82 mV without the filter). Those rows judge VOUT alone against the mean of its last microsecond. While VCM creeps up, its displacement current through Rf (Rf Cpd is 1.65 us at ss_cold) lifts VOUT by about as much as VCM still lacks, so VOUT holds still while the reading is wrong. A change to the reference must therefore also be judged on VOUT - VCM and on the VCM settling time.

An RC between AVDD and the string top is the same ladder with the capacitor higher up. Its resistor must come out of the string's 12 units to keep the current and the noise, and the top then sees less resistance than the middle. A resistor added on top instead lowers VCM below AVDD/4, and FAST_MID then differs from the final VCM unless the fast divider carries a scaled copy of that resistor.
