# jaspulsetia datasheet

jaspulsetia is a duty-cycled transimpedance front end for a photodiode on SKY130. It wakes from PWRUP, settles VOUT = VCM + Iph * Rf within 4 mV, raises READY for the ADC 1.755 to 1.875 us after PWRUP and goes back to sleep between LED pulses. All figures below come from ngspice runs of the kit's devices, with the drawn core JPT_CORE simulated as extracted by Magic (capacitance only) and the other blocks as schematics, unless a table says it comes from the model. Each table names the run that made it.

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

The table is from `signoff run signoff/jaspulsetia.toml` (extracted core, other blocks schematic). The active AVDD current is 88.8 uA at tt (tb_idd, limit 160 uA), the reading at READY at tt is 98.5 kOhm for the 4 uA step (tb_wake, limit 95 to 105 kOhm), and the untrimmed output offset over 30 fixed mismatch seeds at tt lies between -1.91 and 2.00 mV with 2.00 mV at 3 sigma (tb_offset, stretch limit 10 mV).

Where a row runs several cases (light steps of 1, 4 and 8 uA, 4 and 8 uA on before PWRUP, the first CLK edge 5 ns after PWRUP or 1 ns before it), the table gives the worst case at each corner.

| Parameter | Unit | Limit | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz | kOhm | 80 to 120 | 98.3 | 109.7 | 114.7 | 85.9 | 116.5 |
| -3 dB bandwidth, 15 pF photodiode | kHz | at least 200 | 714 | 533 | 520 | 984 | 503 |
| Loop phase margin | deg | at least 50 | 65.3 | 69.8 | 68.3 | 57.6 | 70.1 |
| Input-referred noise at 10 kHz | pA/rtHz | at most 0.8 | 0.542 | 0.483 | 0.540 | 0.659 | 0.528 |
| Deviation from a line, 0 to 8 uA | % | at most 0.5 | 0.0002 | 0.0002 | 0.0003 | 0.0003 | 0.0002 |
| Wake-up, PWRUP to VOUT within 4 mV, 4 uA step | us | at most 5 (stretch 2) | 1.04 | 1.51 | 1.20 | 1.11 | 1.39 |
| Wake-up, light on before PWRUP | us | at most 5 | 1.36 | 1.70 | 1.46 | 1.33 | 1.57 |
| PWRUP to READY, every case | us | at most 2 | 1.875 | 1.875 | 1.875 | 1.875 | 1.875 |
| VOUT error from READY on, light steps | mV | at most 4 | 0.59 | 1.82 | 1.17 | 0.73 | 2.18 |
| VOUT error from READY on, light on before PWRUP | mV | at most 4 | 0.58 | 1.76 | 1.42 | 0.71 | 1.59 |
| Powered-down AVDD current | uA | at most 0.5 | 0.0017 | 0.0014 | 0.0016 | 0.0016 | 0.0080 |
| AVDD current, CLK stopped | uA | at most 160 | 88.8 | 83.3 | 86.1 | 89.2 | 92.8 |
| Model against transistors, wake-up | % | at most 10 | 1.4 | 0.7 | 5.2 | 5.8 | 2.9 |

The crossings of the ranges outside these corners (slow with low passives at 0 C, fast and hot at 1.7 V, fast with low passives at 0 C and 85 C, fast and cold at 1.9 V, slow and cold at 1.9 V) are run by `make crossings` and recorded in crossings/results.md.

## Wake-up

![Wake-up](wake.png)

The sequencer counts CLK edges from the synchronised release of PWRUP, so every event below moves by one clock period with the phase of CLK. PRECHG and FASTCHG rise with PWRUP. During PRECHG a divider of its own takes VIN from its power-down clamp towards VCM and a replica diode holds IBP_1U at its final voltage, so the OTA is up 0.24 (ff_hot) to 0.38 us (ss_cold) after PWRUP. When PRECHG falls, VIN has no path but Rf and the loop settles VOUT while the fast divider still holds VCM. FASTCHG falls once VCM has settled, and READY rises on the next counted edge.

| Event | Count | Time after PWRUP |
|---|---|---|
| PRECHG falls | 1 | 0.256 to 0.375 us |
| FASTCHG falls | 4 | 0.631 to 0.750 us |
| READY rises | 13 | 1.755 to 1.875 us |
| Timeout ends PRECHG and FASTCHG, CLK stopped only | none | 1.35 to 2.30 us |

The times come from the rows prechg_count, fastchg_count, ready_count and stopclk_timeout of the run above. The wake-up is timed from the middle of the PWRUP edge to the last exit of VOUT from a 4 mV band around its final value (the mean of the last 1 us of a 4 us run), searched back from the end. The ADC's sampling switch must close no later than PWRUP rises and open only after READY.

### Energy of a reading

tb_wake integrates the AVDD current from PWRUP to READY and multiplies it by AVDD. With the 4 uA step:

| First CLK edge | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| 5 ns after PWRUP (nJ) | 0.387 | 0.322 | 0.327 | 0.375 | 0.405 |
| 1 ns before PWRUP (nJ) | 0.438 | 0.361 | 0.366 | 0.425 | 0.457 |

The target of 0.4 nJ at tt is met at the early phase only and stays open in signoff/pending. Up to READY the OTA alone draws about 0.30 nJ at the late phase, and the fast divider (five string copies, on for four counts) about 0.10 nJ.

### Stopped clock

With PWRUP high and CLK held low or high, READY stays low and the RC timeout of JPT_VCM ends the precharge and the fast charge without the clock. The AVDD current then falls to the awake figure (tb_stopclk, table above), and the channel stays awake but never reports a reading. PWRUP low clears the timeout, so the next wake-up starts afresh.

## Transimpedance and noise

![Transimpedance and noise](ac_noise.png)

The noise of a clocked circuit cannot be simulated here (ngspice has no periodic noise analysis and its devices are silent in transient). The noise figures are small-signal .noise results of the awake, settled front end, and the per-pulse SNR below is an estimate built on them.

## Pulsed operation

The channel is meant to sleep between LED pulses. With a 10 ms period it is awake for at most 1.875 us a pulse until READY, plus the sample. From the energy of a reading at tt (0.387 to 0.438 nJ) and the powered-down current (0.0017 uA at tt) the average AVDD power is about 42 to 47 nW at 1.8 V, if the sample itself is taken at READY.

model/pulses.py plays long pulse trains through the model at the parameters that tb_model extracts at a corner, and reports the SNR of every pulse and that of the cardiac component, measured from the played readings. The figures below are from the model with the parameters of the run above, for 3000 pulses of 4 uA with 1 % cardiac modulation at 1.2 Hz, a 10 ms period and the reading taken at READY (`python3 model/pulses.py RUN/spec/tb_model/CORNER/model_params.json --pulses 3000`):

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst settling error at READY (mV) | Cardiac amplitude (uV) | Cardiac SNR, each reading (dB) | Cardiac SNR, 0.5 to 3 Hz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 252 | 63.8 | 63.9 | 0.69 | 3939 | 20.9 | 34.0 |
| ss_hot | 246 | 65.3 | 65.4 | 0.97 | 4600 | 22.5 | 35.6 |
| ss_hot_lowrc | 305 | 60.9 | 61.0 | 0.05 | 3436 | 18.1 | 31.2 |

The noise is an estimate from the .noise figures, shaped by the transimpedance and integrated from the pulse rate up, with the kT/C of the sampling capacitor added. The band figure is what a filter over the heart-rate band (0.5 to 3 Hz) would leave.

## Power-down

While PWRUP is low every current source is off and the sequencer's clock stops at its root gate, so no flop toggles. VOUT, VIN and VCM are held at AVSS, every divider of JPT_VCM rests at AVSS through its head and the timer is discharged. OUT_SRC and BP_SRC, the sources of the core's cascodes, are clamped to AVDD. The powered-down AVDD current includes the sequencer's routed netlist as kit-cell transistors with CLK running. At ff_hot, the worst corner, tb_pd reads:

| Node | Voltage |
|---|---|
| VIN, VOUT, VCM | below 1.1 uV |
| FAST_TOP, FAST_MID, FAST_BOTTOM, PRE_MID, REPLICA, TIMER | below 0.3 uV |
| OUT_SRC, BP_SRC | 1.9 V (AVDD) |
| Powered-down AVDD current | 0.0080 uA |

## Layout

![JPT_CORE](layout_core.png)

The core (bias and OTA with Cc and Rz) is drawn by layout/jpt_core_layout.py in 128.8 um x 154.8 um and signed off in its own configuration, signoff/jaspulsetia_core.toml (DRC, LVS, extraction and the OTA's own rows). doc/layout.md describes it.
