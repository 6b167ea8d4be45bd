# jaspulsetia datasheet

jaspulsetia is a duty-cycled transimpedance front end for a photodiode on SKY130. It wakes from PWRUP, settles VOUT = VCM + Iph * Rf within 4 mV, raises READY for the ADC and goes back to sleep between LED pulses. All figures below come from ngspice runs of the kit's devices, with the drawn core JPT_CORE simulated as extracted by Magic (capacitance only) and the other blocks as schematics. Each table names the run that made it.

## Operating conditions

| Parameter | Value |
|---|---|
| AVDD | 1.7 to 1.9 V |
| Temperature | 0 to 85 C |
| IBP_1U | 1 uA from an outside PMOS mirror, gated while powered down |
| CLK | 8 MHz |
| Photodiode | 15 pF and 100 MOhm, cathode on VIN |
| Photocurrent | 0 to 8 uA, linear range |
| VOUT load | CMOS switch and 2 pF of the ADC |
| VCM load | at most 1 pF |

Corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, high passives), ss_hot (1.7 V, 85 C, high passives), ss_hot_lowrc (1.7 V, 85 C, low passives) and ff_hot (1.9 V, 85 C, high passives).

## Characteristics

The table is from `signoff run signoff/jaspulsetia.toml` (extracted core, other blocks schematic), which ends in SIGNOFF PASS. The active AVDD current is 87.1 uA at tt (1.8 V, 27 C, tb_idd, limit 160 uA), the reading at READY at tt is 98.35 kOhm for the 4 uA step (tb_wake, limit 95 to 105 kOhm), and the untrimmed output offset over 30 fixed mismatch seeds at tt lies between -1.57 and 2.29 mV with 2.29 mV at 3 sigma (tb_offset, stretch limit 10 mV).

| Parameter | Unit | Limit | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz | kOhm | 80 to 120 | 98.3 | 109.7 | 114.7 | 85.9 | 116.5 |
| -3 dB bandwidth, 15 pF photodiode | kHz | at least 200 | 714 | 533 | 520 | 984 | 503 |
| Loop phase margin | deg | at least 50 | 65.3 | 69.8 | 68.3 | 57.6 | 70.1 |
| Input-referred noise at 10 kHz | pA/rtHz | at most 0.8 | 0.542 | 0.483 | 0.540 | 0.659 | 0.528 |
| Deviation from a line, 0 to 8 uA | % | at most 0.5 | 0.0002 | 0.0002 | 0.0003 | 0.0003 | 0.0002 |
| Wake-up, PWRUP to VOUT within 4 mV, 4 uA step | us | at most 5 | 1.44 | 1.91 | 1.76 | 1.60 | 1.81 |
| PWRUP to READY | us | at most 5 | 4.63 | 4.63 | 4.63 | 4.63 | 4.63 |
| VOUT error from READY on | mV | at most 4 | 0.000 | 0.002 | 0.001 | 0.000 | 0.005 |
| Powered-down AVDD current | uA | at most 0.5 | 0.0015 | 0.0012 | 0.0014 | 0.0014 | 0.0051 |
| Model against transistors, wake-up | % | at most 10 | 1.2 | 0.7 | 2.0 | 0.2 | 0.7 |
| Wake-up, 4 uA of light on before PWRUP | us | at most 5 | 1.44 | 1.91 | 1.75 | 1.60 | 1.80 |
| Wake-up, 8 uA of light on before PWRUP | us | at most 5 | 1.94 | 1.91 | 1.79 | 1.77 | 1.87 |

The crossings of the ranges outside these corners (slow with low passives at 0 C, fast and hot at 1.7 V, fast with low passives at 0 C and 85 C, fast and cold at 1.9 V, slow and cold at 1.9 V) are run by `make crossings` and recorded in crossings/results.md. The lowest transimpedance there is 82.2 kOhm (slow, low passives, 0 C) and the lowest phase margin 59.3 deg.

## Wake-up

![Wake-up](wake.png)

At PWRUP the bias lines come up within about 0.3 us, FASTCHG charges the VCM decoupling capacitor from the fast divider and takes VIN from its power-down clamp to the same tap, and the loop takes over when FASTCHG falls. READY rises READY_CYCLES clocks after the synchronised release of PWRUP. The ADC's sampling switch must close no later than PWRUP rises and open only after READY.

| Event | Time after PWRUP |
|---|---|
| FASTCHG falls (FAST_CYCLES = 5) | 0.75 to 0.875 us |
| READY rises (READY_CYCLES = 36) | 4.625 to 4.75 us |

The wake-up is timed from the middle of the PWRUP edge to the last exit of VOUT from a 4 mV band around its final value (the mean of the last 1 us of a 12 us run), searched back from the end. Light that is already on before PWRUP is covered by the rows wake_lit and read_settled_lit, with 4 uA and 8 uA flowing before and after PWRUP.

## Transimpedance and noise

![Transimpedance and noise](ac_noise.png)

The noise of a clocked circuit cannot be simulated here (ngspice has no periodic noise analysis and its devices are silent in transient). The noise figures are small-signal .noise results of the awake, settled front end, and the per-pulse SNR below is an estimate built on them.

## Pulsed operation

The channel is meant to sleep between LED pulses. With a 10 ms period and the wake-up of the table, the front end is awake for about 4.75 us a pulse (PWRUP to READY and the sample), a duty cycle of 0.05 %. From the active current at tt (87.1 uA) and the powered-down current (0.0015 uA) the average AVDD current is about 0.043 uA, or about 77 nW at 1.8 V. This estimate leaves out the short surge of the fast divider (about 130 uA for 0.75 us a pulse, which adds about 0.01 uA on average).

model/pulses.py plays long pulse trains through the model at the parameters that tb_model extracts at a corner, and reports the SNR of every pulse. With 1000 pulses of 4 uA, 1 % cardiac modulation at 1.2 Hz, a 10 ms period and the reading taken at READY (model, parameters from the run above):

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst error at READY (mV) |
|---|---|---|---|---|
| tt | 252 | 63.8 | 63.9 | below 0.001 |
| ss_hot_lowrc | 305 | 60.9 | 61.0 | below 0.001 |

The noise is an estimate from the .noise figures, shaped by the transimpedance and integrated from the pulse rate up, with the kT/C of the sampling capacitor added.

## Power-down

While PWRUP is low every current source is off, VOUT, VIN and VCM are held at AVSS, the sequencer's clock stops at its root gate and no flop toggles. The powered-down AVDD current includes the sequencer as kit-cell transistors with CLK running.

## Layout

![JPT_CORE](layout_core.png)

The core (bias and OTA with Cc and Rz) is drawn by layout/jpt_core_layout.py in 128.8 um x 154.8 um and signed off in its own configuration, signoff/jaspulsetia_core.toml (DRC, LVS, extraction and the OTA's own rows). doc/layout.md describes it.
