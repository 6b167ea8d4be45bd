# jaspulsetia datasheet

jaspulsetia is a duty-cycled transimpedance front end for a photodiode on SKY130. It wakes from PWRUP, settles VOUT = VCM + Iph * Rf within 4 mV, raises READY for the ADC 1.755 to 1.875 us after PWRUP and goes back to sleep between LED pulses. All figures below come from ngspice runs of the kit's devices, with the drawn blocks simulated as extracted by Magic (capacitance only), the wiring between them from the floorplan's extraction and the sequencer's cells as schematics, unless a table says it comes from the model. Each table names the run that made it.

## Operating conditions

| Parameter | Value |
|---|---|
| AVDD | 1.7 to 1.9 V |
| Temperature | 0 to 85 C |
| IBP_1U | 1 uA from an outside PMOS mirror, gated while powered down |
| CLK | 8 MHz, any phase against PWRUP |
| Photodiode | 15 pF and 100 MOhm, cathode on VIN |
| Photocurrent | 0 to 8 uA, linear range |
| VOUT load | CMOS switch and 2 pF of the ADC |
| VCM load | at most 1 pF |

Corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, high passives), ss_hot (1.7 V, 85 C, high passives), ss_hot_lowrc (1.7 V, 85 C, low passives) and ff_hot (1.9 V, 85 C, high passives).

## Characteristics

The table is from `signoff run signoff/jaspulsetia.toml` in the clean-clone CI run of commit 2ebf9d5, the run of the README's table (extracted front end with JPT_AMB, mode off). The active AVDD current is 88.9 uA at tt (tb_idd, limit 160 uA), the reading at READY at tt is 98.5 kOhm for the 4 uA step (tb_wake, limit 95 to 105 kOhm), and the untrimmed output offset over 30 fixed mismatch seeds at tt lies between -2.56 and 2.79 mV with 2.79 mV at 3 sigma (tb_offset, stretch limit 10 mV). Without mismatch the offset is 0.030 mV (vos_sys_mv of the same bench).

Where a row runs several cases (light steps of 1, 4 and 8 uA, 4 and 8 uA on before PWRUP, the first CLK edge 5 ns after PWRUP or 1 ns before it), the table gives the worst case at each corner.

| Parameter | Unit | Limit | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz | kOhm | 80 to 120 | 98.3 | 109.7 | 114.7 | 85.9 | 116.5 |
| -3 dB bandwidth, 15 pF photodiode | kHz | at least 200 | 672 | 504 | 492 | 934 | 476 |
| Loop phase margin | deg | at least 50 | 66.3 | 70.5 | 69.0 | 59.0 | 70.7 |
| Input-referred noise at 10 kHz | pA/rtHz | at most 0.8 | 0.542 | 0.483 | 0.540 | 0.659 | 0.528 |
| Deviation from a line, 0 to 8 uA | % | at most 0.5 | 0.0002 | 0.0002 | 0.0003 | 0.0003 | 0.0002 |
| Wake-up, PWRUP to VOUT within 4 mV, 4 uA step, first CLK edge 5 ns after PWRUP | us | at most 5 (stretch 2) | 1.10 | 1.51 | 1.17 | 1.19 | 0.97 |
| Wake-up, light on before PWRUP | us | at most 5 | 1.14 | 1.83 | 1.59 | 1.37 | 1.68 |
| PWRUP to READY, every case | us | at most 2 | 1.875 | 1.875 | 1.875 | 1.875 | 1.875 |
| VOUT error from READY on, light steps | mV | at most 4 | 0.76 | 3.40 | 0.91 | 0.54 | 2.87 |
| VOUT - VCM error from READY on, light steps | mV | at most 4 | 0.81 | 3.41 | 0.99 | 0.55 | 2.98 |
| VOUT error from READY on, light on before PWRUP | mV | at most 4 | 0.76 | 3.29 | 1.15 | 0.49 | 1.61 |
| VOUT - VCM error from READY on, light on before PWRUP | mV | at most 4 | 0.81 | 3.30 | 1.14 | 0.47 | 1.70 |
| Rejection of AVDD in VOUT - VCM at 100 kHz | dB | at least 11 | 12.5 | 11.7 | 11.4 | 13.4 | 11.4 |
| Powered-down AVDD current | uA | at most 0.5 | 0.0023 | 0.0019 | 0.0022 | 0.0022 | 0.0118 |
| AVDD current, CLK stopped | uA | at most 160 | 88.9 | 83.4 | 86.4 | 89.4 | 93.6 |
| Model against transistors, wake-up | % | at most 10 | 2.62 | 2.35 | 2.87 | 4.53 | 10.76 (missed) |

With the first CLK edge 1 ns before PWRUP instead, the wake-up with the 4 uA step settles later at ss_cold, ss_hot and ff_hot (1.74, 1.43 and 1.34 us, case t_edge=-1n of tb_wake in the same run), earlier at tt and ss_hot_lowrc, and within the limits of 5 us and the stretch 2 us at both phases.

The model's settling row is missed at ff_hot, 10.76 % against 10 %, and stands in signoff/pending; it is met at the other corners (doc/model.md). The circuit's own rows hold at every corner. The least margin is that of the reading at ss_cold (3.4 mV of 4 mV, 8 uA with the late clock phase), which was 1.8 mV with JPT_FB and JPT_VCM as schematics, because the drawn blocks add 0.16 pF to Cf and 2.3 pF to C_VCM.

The crossings of the ranges outside these corners (slow with low passives at 0 C, fast and hot at 1.7 V, fast with low passives at 0 C and 85 C, fast and cold at 1.9 V, slow and cold at 1.9 V) are run by `make crossings` and recorded in crossings/results.md.

## Wake-up

![Wake-up](wake.png)

The sequencer counts CLK edges from the synchronised release of PWRUP, so every event below moves by one clock period with the phase of CLK. PRECHG and FASTCHG rise with PWRUP. During PRECHG a divider of its own takes VIN from its power-down clamp towards VCM and a replica diode holds IBP_1U at its final voltage, so the OTA is up 0.24 (ff_hot) to 0.38 us (ss_cold) after PWRUP (tb_wake, extracted core with JPT_VCM as a schematic, before the reference was drawn). When PRECHG falls, VIN has no path but Rf and the loop settles VOUT while the fast divider still holds VCM. FASTCHG falls once VCM has settled, and READY rises on the next counted edge.

| Event | Count | Time after PWRUP |
|---|---|---|
| PRECHG falls | 1 | 0.256 to 0.375 us |
| FASTCHG falls | 4 | 0.631 to 0.750 us |
| READY rises | 13 | 1.755 to 1.875 us |
| Timeout ends PRECHG and FASTCHG, CLK stopped only | none | 1.49 to 2.48 us |

The times come from the rows prechg_count, fastchg_count, ready_count and stopclk_timeout of the run above. The wake-up is timed from the middle of the PWRUP edge to the last exit of VOUT from a 4 mV band around its final value (the mean of the last 1 us of a 4 us run), searched back from the end. The ADC's sampling switch must close no later than PWRUP rises and open only after READY.

### Energy of a reading

tb_wake integrates the AVDD current from PWRUP to READY and multiplies it by AVDD. With the 4 uA step:

| First CLK edge | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| 5 ns after PWRUP (nJ) | 0.389 | 0.324 | 0.329 | 0.378 | 0.406 |
| 1 ns before PWRUP (nJ) | 0.440 | 0.364 | 0.368 | 0.428 | 0.457 |

The target of 0.4 nJ at tt is met at the early phase only and stays open in signoff/pending. Up to READY the OTA alone draws about 0.30 nJ at the late phase, and the fast divider (five string copies, on for four counts) about 0.10 nJ.

### Stopped clock

With PWRUP high and CLK held low or high, READY stays low and the RC timeout of JPT_VCM ends the precharge and the fast charge without the clock. The AVDD current then falls to the awake figure (tb_stopclk, table above), and the channel stays awake but never reports a reading. PWRUP low clears the timeout, so the next wake-up starts afresh.

## Transimpedance and noise

![Transimpedance and noise](ac_noise.png)

The noise of a clocked circuit cannot be simulated here (ngspice has no periodic noise analysis and its devices are silent in transient). The noise figures are small-signal .noise results of the awake, settled front end, and the per-pulse SNR below is an estimate built on them.

## Supply rejection

![Supply rejection](psrr.png)

VCM is AVDD/4, and the loop holds VIN on it, so ripple on AVDD reaches the 15 pF photodiode and its displacement current returns through Rf and Cf. tb_psrr feeds AVDD through 10 Ohm and gives the rejection of VOUT - VCM, the difference that the ADC reads. The figures come from the tb_psrr runs of the sign-off run above, and the plot from `signoff sim signoff/jaspulsetia.toml tb_psrr -j 1` on the same netlists. doc/vcm_fb.md explains why the reference keeps following AVDD.

| Corner | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Ripple for 4 mV at 100 kHz (mV) | Ripple for 4 mV at 1 MHz (mV) |
|---|---|---|---|---|---|---|
| tt | 52.3 | 32.3 | 12.6 | 5.3 | 17.0 | 7.4 |
| ss_cold | 51.3 | 31.3 | 11.7 | 8.0 | 15.4 | 10.1 |
| ss_hot | 50.9 | 30.9 | 11.4 | 8.7 | 14.8 | 10.9 |
| ss_hot_lowrc | 53.3 | 33.3 | 13.4 | 2.3 | 18.7 | 5.2 |
| ff_hot | 50.9 | 31.0 | 11.4 | 8.9 | 14.9 | 11.1 |

The tolerated ripple is 4 mV divided by the rejection as a ratio. Below 10 kHz it exceeds 140 mV at every corner, and it is least near the loop's bandwidth, about 1 MHz at ss_hot_lowrc.

## Pulsed operation

The channel is meant to sleep between LED pulses. With a 10 ms period it is awake for at most 1.875 us a pulse until READY, plus the sample. From the energy of a reading at tt (0.389 to 0.440 nJ) and the powered-down current (0.0017 uA at tt) the average AVDD power is about 42 to 47 nW at 1.8 V, if the sample itself is taken at READY.

model/pulses.py plays long pulse trains through the model at the parameters that tb_model extracts at a corner, and reports the SNR of every pulse and that of the cardiac component, measured from the played readings. The figures below are from the model with the parameters of `signoff sim signoff/jaspulsetia.toml tb_model` at each corner, for 3000 pulses of 4 uA with 1 % cardiac modulation at 1.2 Hz, a 10 ms period and the reading taken at READY (`python3 model/pulses.py RUN/spec/tb_model/CORNER/model_params.json --pulses 3000`):

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst settling error at READY (mV) | Cardiac amplitude (uV) | Cardiac SNR, each reading (dB) | Cardiac SNR, 0.5 to 3 Hz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 247 | 63.9 | 64.0 | 0.77 | 3940 | 21.1 | 34.2 |
| ss_hot | 242 | 65.5 | 65.5 | 1.04 | 4591 | 22.6 | 35.7 |
| ss_hot_lowrc | 299 | 61.1 | 61.2 | 0.15 | 3438 | 18.2 | 31.4 |

The noise is an estimate from the .noise figures, shaped by the transimpedance and integrated from the pulse rate up, with the kT/C of the sampling capacitor added. The band figure is what a filter over the heart-rate band (0.5 to 3 Hz) would leave.

### Ambient light

Mains-lit ambient adds a photocurrent that flickers at 100 or 120 Hz. The figures below come from the model, not from transistor runs. They were made by `python3 model/pulses.py RUN/spec/tb_model/tt/model_params.json --mains --plot doc/pulsed_ambient.png`, where RUN is the folder of `signoff sim signoff/jaspulsetia.toml tb_model --corner tt -j 2` on commit 800e857. Each case plays 30 s of 4 uA LED pulses with a 1 % cardiac component at 1.2 Hz under an ambient that flickers at full depth between 0 and 8 uA. The flicker is a quarter period into its cycle at the first pulse, so a pulse rate locked to it reads the ambient at 4 uA and on its steepest slope.

- With the mode off, the reading at READY carries the ambient and must be corrected digitally. Here a second wake-up 10 us later with the LED off gives a dark reading, which is subtracted. With 8 uA of ambient the lit reading leaves the 8 uA range for about half the pulses. The model stays linear up to the output's high limit (1.78 V at tt), so the SNR below is what such a reading would give if the range held, and the real figure is worse.
- With the mode on, the block holds the ambient of each wake-up, and what is left is its change between the AMB_SAMPLE fall and READY (1.75 us) and the null's lag.

What the flicker leaves in a reading repeats at the flicker frequency folded about the pulse rate. It lands in the cardiac band (0.5 to 3 Hz) when the pulse rate sits just beside a submultiple of the flicker frequency, and near 0 Hz when it sits on one.

| Pulse rate (Hz) | Flicker (Hz) | Alias (Hz) | Mode off: outside the range (%) | Mode off: SNR each reading / 0.5 to 3 Hz (dB) | Mode on: SNR each reading / 0.5 to 3 Hz (dB) |
|---|---|---|---|---|---|
| 100 | none | | 0 | 17.7 / 30.9 | 20.3 / 33.4 |
| 100 | 100 | 0 | 54 | 17.1 / 30.3 | 19.7 / 32.8 |
| 100 | 120 | 20 | 51 | 2.3 / 30.3 | 14.7 / 32.8 |
| 99 | 100 | 1 | 50 | 3.8 / 4.0 | 15.4 / 17.3 |
| 99 | 120 | 21 | 50 | 2.3 / 30.4 | 14.3 / 33.0 |
| 25 | none | | 0 | 17.9 / 25.1 | 20.4 / 27.6 |
| 25 | 100 | 0 | 54 | 17.3 / 24.5 | 19.8 / 27.1 |
| 25 | 120 | 5 | 51 | 2.4 / 24.5 | 14.5 / 27.0 |
| 24.3 | 100 | 2.8 | 50 | 3.9 / 4.1 | 15.2 / 16.7 |
| 24.3 | 120 | 1.5 | 51 | 2.3 / 2.4 | 14.5 / 15.7 |

![Cardiac SNR from 0.5 to 3 Hz at each pulse rate, from the model at tt](pulsed_ambient.png)

The cardiac component is 3.9 mV at VOUT in every case, and the fit found it at 1.2 Hz in every case. Each reading carries the TIA's noise as above, the shot noise of its light, and with the mode on the thermal noise of the floor and the source (taken as 4kT gm_eff) and the kT/C of the hold, 0.27 to 0.29 mV rms in all. With the mode off the dark reading doubles the TIA's share, which gives 0.36 to 0.39 mV. A phase-locked rate (100 and 25 Hz against 100 Hz flicker) reads the same ambient at every pulse, which is why its lit current sits at the edge of the range and about half the pulses, those with the cardiac component above its mean, count as outside.

At the rates beside a submultiple, the mode gives 12 to 13 dB more SNR in the band than the mode off, because the ambient moves for 1.75 us between the hold and READY against 10 us between the two readings. The flicker still costs 11 to 16 dB of the band's SNR there against the same rate without ambient, so the pulse rate should be kept on a submultiple of the flicker frequency or well away from one.

## Ambient-light mode

With AMB_EN high the front end cancels up to 8 uA of ambient light at VIN before it asserts LED_ON, and READY rises 4.755 us after PWRUP (4.874 us at the late clock phase). doc/ambient.md describes the mode. The figures below are the worst of tb_amb and tb_amb_noise at the five corners, on the extracted front end at commit 982541f.

| Figure | Worst | Limit |
|---|---|---|
| PWRUP to READY, 0 to 8 uA of ambient, both clock phases | 4.875 us | 5 us |
| Reading at READY against I_LED Zt with the mode off, 0 to 8 uA | 5.29 mV (ss_hot_lowrc, 8 uA, late phase) | 4 mV |
| VOUT - VCM at the fall of AMB_SAMPLE | 3.30 mV (ss_hot, 8 uA) | 1 mV |
| Reading with the ambient ramping at 5 nA/us | 3.67 mV (tt) | 4 mV |
| Input-referred noise at 10 kHz, 8 uA held, its shot noise excluded | 1.12 pA/rtHz (ss_hot_lowrc) | 1.2 pA/rtHz |
| AVDD current with 8 uA held, after READY | 104 to 114 uA | |
| Current into VIN with the mode off | 0.0049 nA | 1 nA |
| TIA loop phase margin while the ambient is sampled, 0 and 8 uA | 41.24 deg (ss_hot_lowrc, 8 uA) | at least 50 deg |

The loop margin comes from tb_loop_amb on the extracted front end at commit a0d9358 and misses at ss_hot_lowrc only (51.44 deg at tt); it stands in signoff/pending, and doc/ambient.md gives it at each corner.

Above the range (12 uA), READY still rises at its count and the source cancels as much as its gate drive allows, so the rest appears at VOUT as photocurrent: up to 1.52 uA at ss_cold, none at tt.

## Power-down

While PWRUP is low every current source is off and the sequencer's clock stops at its root gate, so no flop toggles. VOUT, VIN and VCM are held at AVSS, every divider of JPT_VCM rests at AVSS through its head and the timer is discharged. OUT_SRC and BP_SRC, the sources of the core's cascodes, are clamped to AVDD. The powered-down AVDD current includes the sequencer's routed netlist as kit-cell transistors with CLK running. At ff_hot, the worst corner, tb_pd reads in the clean-clone CI run of commit 2ebf9d5, the run of the Characteristics table:

| Node | Voltage |
|---|---|
| VIN, VOUT, VCM | below 1.1 uV |
| FAST_TOP, FAST_MID, FAST_BOTTOM, PRE_MID, REPLICA, TIMER | below 0.4 uV |
| OUT_SRC, BP_SRC | 1.9 V (AVDD) |
| Powered-down AVDD current | 0.0118 uA |

## Layout

Every analog block is drawn by its own gdstk script and signed off in its own configuration of kind analog (DRC, LVS, C-only extraction and one row on the block alone), and layout/jpt_top_layout.py places them as they are integrated.

| Block | Size (um) | Configuration | Row on the block alone | Document |
|---|---|---|---|---|
| JPT_CORE | 128.8 x 163.8 | signoff/jaspulsetia_core.toml | ota_gbw, ota_a0 | doc/layout.md |
| JPT_FB | 110.6 x 38.8 | signoff/jaspulsetia_fb.toml | rf_1k | doc/layout_fb.md |
| JPT_VCM | 261.1 x 267.9 | signoff/jaspulsetia_vcm.toml | vcm_ratio | doc/layout_vcm.md |
| JPT_AMB | 251.7 x 221.1 | signoff/jaspulsetia_amb.toml | amb_leak | doc/layout_amb.md |
| JPT_TOP | 290.1 x 741.6 | none, floorplan only | none | doc/floorplan.md |

![JPT_CORE](layout_core.png)

![JPT_FB](layout_fb.png)

![JPT_VCM](layout_vcm.png)

![JPT_TOP](layout_top.png)
