# Ambient-light mode

With AMB_EN high, the front end measures the ambient light at every wake-up with the LED off, holds a current that cancels it at VIN, and only then asserts LED_ON. VOUT then carries the LED's photocurrent alone, so 8 uA of sunlight no longer pushes the reading out of the 8 uA linear range. With AMB_EN low the mode's block is off and the front end is the one of the specification.

## Sequence

jpt_seq takes AMB_EN while PWRUP is low and holds it while PWRUP is high. In the mode it asserts AMB_MODE with PWRUP, which powers JPT_AMB, and AMB_SAMPLE until the null is done.

| Event | Counts after the release | Time after PWRUP, early / late clock phase |
|---|---|---|
| PRECHG falls | 1 | 0.255 / 0.374 us |
| FASTCHG falls, preset ends, servo takes the hold node | 4 | 0.630 / 0.749 us |
| AMB_SAMPLE falls, gate held | 23 | 3.005 / 3.124 us |
| LED_ON rises | 24 | 3.130 / 3.249 us |
| READY rises | 37 | 4.755 / 4.874 us |

The counts are AMB_CYCLES = 23 and LED_CYCLES = 13, set with the other counts in rtl/jpt_seq.sv. Thirteen counts for the LED step are what the TIA needs to settle a 4 uA step to 4 mV at ss_cold, as in the wake-up without the mode.

## JPT_AMB

- **Source.** Sixteen low-threshold PMOS units from AVDD through 59 kOhm of res_high_po push the cancelling current into VIN. The degeneration sets the source's noise (0.58 pA/rtHz at 85 C) and makes the held current nearly independent of VIN. An NMOS switch in the drain opens when the mode is off, because low-threshold units leak with their gate at AVDD.
- **Floor.** A 177 kOhm resistor from VIN to AVSS, switched on in the mode, keeps about 2.5 uA in the source. The source's gm_eff then stays within 1.3 over 0 to 8 uA of ambient, and never falls to zero in the dark.
- **Servo and null path.** A folded cascode with a low-threshold pair senses VOUT - VIN and drives the gate through the hold switch. While it runs, a CMOS switch closes 98 kOhm beside Rf, which halves the feedback resistance and moves the TIA's poles out, but with no capacitance beside it also moves the feedback factor's zero up to the loop's crossover (see the loop's margin under Figures). The pair is degenerated to about 25 uS, which keeps the loop below the TIA's poles at 10 uA with 4 pF on the gate.
- **Preset.** During FASTCHG the gate first shares its charge with 2 pF kept at AVSS, then a replica of the source at 2 uA pulls it to about the floor's gate drive.
- **Hold.** C_H is 4 pF of MIM between the gate and AVDD, so supply ripple does not become current. The hold switch is a CMOS pair of two units with one-unit dummies on the hold side. The servo's gain is only about 370, and both its offset at the hold and the coupling of nearby nets into the gate fall with C_H for a given loop crossover, which is why C_H is large. The gate is brought out as HOLD, a test point that only the noise bench drives.
- **Bias.** The servo's mirrors hang on IBP_1U only in the mode, through a CMOS switch with a pull-down, so the block adds no load to the core's bias with the mode off.

The block is drawn by layout/jpt_amb_layout.py (doc/layout_amb.md) and passes its own configuration, signoff/jaspulsetia_amb.toml, with DRC, LVS and its row amb_leak. Every run of the models configuration simulates it extracted.

## Figures

The rows of the mode are judged by tb_amb at every corner, with 0, 0.25, 1, 4 and 8 uA of ambient on before PWRUP and a 4 uA LED step at LED_ON. Each reading is taken against I_LED Zt from a run of the same deck with the mode off. The table gives the runs `signoff sim signoff/jaspulsetia.toml tb_amb --corner C` on the extracted front end at commit 982541f, one for each corner.

| Figure | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot | Limit |
|---|---|---|---|---|---|---|
| PWRUP to READY, early / late phase (us) | 4.756 / 4.875 | 4.756 / 4.875 | 4.756 / 4.875 | 4.756 / 4.875 | 4.756 / 4.875 | 5 |
| Reading error, worst of 0 to 8 uA (mV) | 4.24 (8 uA) | 2.35 (8 uA) | 4.73 (8 uA) | 5.28 (8 uA) | -3.70 (0 uA) | 4 |
| Reading error at the late phase, 8 uA (mV) | 4.26 | 2.28 | 4.77 | 5.29 | 0.42 | 4 |
| VOUT - VCM at the hold, worst (mV) | -1.40 (0 uA) | 1.72 (8 uA) | 3.30 (8 uA) | -1.44 (0 uA) | -2.87 (0 uA) | 1 |
| Step of VOUT across the hold, worst (mV) | 7.42 | 6.00 | 6.20 | 7.49 | 7.55 | printed |
| Reading with a 5 nA/us ramp from 4 uA (mV) | 3.67 | 1.71 | 2.30 | 3.58 | 1.68 | 4 |
| AVDD current with 8 uA held (uA) | 110.3 | 103.7 | 107.0 | 111.1 | 113.5 | |
| Input-referred noise at 10 kHz, 8 uA held (pA/rtHz) | 0.93 | 0.84 | 0.93 | 1.12 | 0.91 | 1.2 |

The reading error splits into twice the residual at the hold, because the null path halves the feedback resistance, and a nearly constant 3 mV from the hold step. The residual is the servo's offset at the gate voltage it must reach, because the servo's gain is only about 370. It is largest in the dark at ff_hot, where the gate sits 0.35 V under AVDD near the top of the servo's range, and at 8 uA at ss_hot, where it sits near the bottom.

The noise figures come from tb_amb_noise (`signoff sim ... tb_amb_noise --corner C`, extracted front end, same commit), which lets the servo find the gate drive with 8 uA on, then holds it with a noiseless source in place of C_H. The light's own shot noise is left out.

With 12 uA of ambient, above the range, READY still comes at its count, 4.756 us after PWRUP. The source cancels as much as its gate drive allows and the rest appears at VOUT as photocurrent: nothing at tt, ss_hot_lowrc and ff_hot (within 0.1 uA), 0.78 uA at ss_hot and 1.52 uA at ss_cold, where VOUT - VCM reads 605 mV at READY with the 4 uA LED (tb_amb, same runs).

The TIA's loop while the ambient is sampled (AMB_MODE and AMB_SAMPLE high, FASTCHG and PRECHG low, servo closed) is broken at the OTA's input on the VIN side by tb_loop_amb, row pm_amb. The figures are the runs `signoff sim signoff/jaspulsetia.toml tb_loop_amb --corner C` on the extracted front end at commit a0d9358, one for each corner. The loop crosses over near 1.2 to 1.5 MHz.

| Phase margin (deg) | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot | Limit |
|---|---|---|---|---|---|---|
| 0 uA of ambient | 52.83 | 60.50 | 57.23 | 43.22 | 59.31 | at least 50 |
| 8 uA of ambient | 51.44 | 58.30 | 56.03 | 41.24 | 58.30 | at least 50 |

With AMB_EN low, the block pushes at most 0.0049 nA into VIN at any corner (row amb_leak of signoff/jaspulsetia_amb.toml on the same drawing).

## Open

The hold residual misses its 1 mV row at every corner, and the reading misses 4 mV at 8 uA at tt, ss_hot and ss_hot_lowrc. The TIA's loop margin while the ambient is sampled misses 50 deg at ss_hot_lowrc (41.24 deg with 8 uA). All three stand in signoff/pending with their worst figures. The attempts behind them are in doc/failures.md: the servo's offset needs more gain without losing slew, and the constant part of the hold step needs the couplings into the held gate cut further. The margin needs a capacitance beside the null path. With 2 pF there the margin was met, but the servo, which senses across the same network, slowed and left about 20 mV at the hold; the servo retunes tried with less capacitance either stayed under 50 deg or read worse.
