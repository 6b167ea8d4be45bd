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

CHARACTERISTICS_TABLE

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

PULSED_SECTION

## Power-down

While PWRUP is low every current source is off, VOUT, VIN and VCM are held at AVSS, the sequencer's clock stops at its root gate and no flop toggles. The powered-down AVDD current includes the sequencer as kit-cell transistors with CLK running.

## Layout

![JPT_CORE](layout_core.png)

The core (bias and OTA with Cc and Rz) is drawn by layout/jpt_core_layout.py in 128.8 um x 154.8 um and signed off in its own configuration, signoff/jaspulsetia_core.toml (DRC, LVS, extraction and the OTA's own rows). doc/layout.md describes it.
