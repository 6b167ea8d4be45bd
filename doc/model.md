# Behavioural model of the front end

The model in model/jpt_model.py describes the awake front end by its small-signal equations and the wake-up by a short time-domain integration. It uses numpy only. Every parameter comes from block runs that tb_model makes at the corner being judged, and the model's settling time is compared there with the whole circuit on transistors.

## Small signal

The OTA is a two-pole amplifier, A(s) = A0 / ((1 + s/p1)(1 + s/p2)) with p1 = 2 pi GBW / A0 and p2 = 2 pi f2. With Yf = 1/Rf + sCf across it and Yin = 1/Rsh + sCin at VIN, the transimpedance is

    Zt(s) = 1 / (Yf + (Yf + Yin) / A(s))

The -3 dB bandwidth is read from |Zt| on a fine frequency grid. The input-referred current noise is

    in^2 = 4kT/Rf + (en^2 + en_vcm^2) |Yf + Yin|^2,   en^2 = en_white^2 (1 + f_flicker / f)

VCM noise is taken at 10 kHz and treated as white. That is close to the truth below the C_VCM pole, which lies near 500 kHz.

## Wake-up

The wake-up runs on a fixed step of 1 ns or less and follows the steps of the real circuit:

- VIN and VOUT are held at AVSS until PWRUP. VCM then rises with tau_fast until FASTCHG falls, and with tau_string after it.
- At PWRUP the sampling capacitor, which sits at v_hold, shares its charge with VOUT. In tb_wake the ADC switch is closed from the start, so the capacitor is held at AVSS with VOUT and nothing is shared. VOUT and VIN then float on Cf, Rf, Cin and C_hold until the bias is up (t_bias).
- When the bias is up, the input pair puts q_wake on VIN in one step. On transistors this charge arrives as the tail rises under the pair's gates, within the first 0.1 us of the slew.
- After t_bias the first stage integrates A0 (VCM - VIN) towards its target with time constant A0 / (2 pi GBW), at no more than slew_up or slew_down. It may wind past the rails by as much as t_recover takes to undo, so a saturated output is slow to leave the rail, as it is on transistors. VOUT follows through the second pole and is clipped to the output range.
- VIN integrates the current through Rf, the photocurrent and the Cf coupling of every VOUT step.

t_settle is taken with the testbench's own functions from benches/measure.py. It is the last exit of VOUT from a 4 mV band around the mean of the last 1 us, searched back from the end of a 12 us run and measured from the middle of the PWRUP edge.

The gate charge of the input pair matters. At ss_cold with the schematic core it is 0.40 pC, which lifts VIN by about 20 mV for the whole time on the rail. In the model VIN then passes VCM 40 ns sooner, and the fall from the rail ends with an undershoot of 0.9 mV instead of 9.0 mV (1.7 mV on transistors). Without it the model settles in 2.31 us against 1.78 us on transistors, 30 % late.

Note that q_wake is not the follower's charge alone. The model's Cin holds the OTA input capacitance (c_ota), which already takes c_ota VCM from VIN as VIN rises from AVSS, so tb_model adds that part back. At every corner the sum is within 6 % of the charge left over on VIN in tb_wake, where it is 0.33 to 0.38 pC with the schematic core.

## Parameters

tb_model writes four decks into its run folder, runs them two at a time and reads the parameters below from them. Each deck includes the corner header and the cells that signoff gives.

| Parameter | Meaning | Source |
|---|---|---|
| rf, cf | feedback network | passive deck, .op at 0.5 V across JPT_FB and .ac at 100 kHz |
| v_hold, c_hold | ADC sampling capacitor before PWRUP, and its value | passive deck, bench ADC load with SAMPLE and SAMPLE_N driven by the sources of tb_wake and VOUT at AVSS (.op), and closed (.ac) |
| q_wake | charge that the waking input pair gives VIN | VCM deck, JPT_CORE waking with VIN following VCM, charge through the follower plus c_ota VCM |
| a0, gbw, f2 | OTA gain, gain-bandwidth, effective second pole | core deck, JPT_CORE open loop with the JPT_FB and ADC loads, .ac |
| cin | photodiode (15 pF) and OTA input | core deck, drive current of the open-loop input at 100 kHz |
| en_white, f_flicker | OTA input noise | core deck, .noise of the open loop, fitted from 100 Hz to 100 kHz |
| vout_high | output high limit | core deck, .op with the input 0.2 V below VCM |
| slew_up, slew_down, t_recover | slew between 30 and 70 % of the swing, delay to leave the rail | core deck, input stepped by 0.4 V around VCM |
| t_bias | PWRUP to a working OTA | VCM deck, JPT_CORE waking on JPT_VCM with VIN at AVSS |
| vcm, tau_fast, tau_string | final VCM and its 63 % times with and without fast charge | VCM deck, transient |
| en_vcm | VCM noise at 10 kHz | VCM deck, .noise of an awake JPT_VCM |

GBW is found from the gain at 100 kHz and the dominant pole. f2 is chosen so that a single second pole gives the phase lag that the open loop shows at the loop crossover, GBW Cf / (Cf + Cin). t_bias places the start of the model's slew so that it passes mid-swing when the waking core does. The FASTCHG fall (1.13 us) and READY (4.63 us) come from the sequencer counts and the testbench clock, and are not measured. The parameters are written to model_params.json in the run folder.

The fourth deck is tb_wake itself, built from benches/tb_wake.sp with its includes written out, $ROOT replaced and the kit buffer cell added. Its t_settle is measured by measure.wake.

## Comparison

The figures below are from `signoff sim signoff/jaspulsetia.toml tb_model --corner CORNER --schematic`, with every block as a schematic. The "schematic" column is the whole circuit with the sequencer in d_cosim, and the "model" column is the model with that corner's parameters.

| Corner | t_settle, schematic (us) | t_settle, model (us) | settle_err_pct | q_wake, model (pC) | zt_1k, model (kOhm) | bw, model (kHz) | in_10k, model (pA/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 2.115 | 2.181 | 3.1 | 0.377 | 98.34 | 688 | 0.548 |
| ss_cold | 1.781 | 1.871 | 5.1 | 0.396 | 109.7 | 517 | 0.487 |
| ss_hot | 1.885 | 2.059 | 9.2 | 0.341 | 114.7 | 504 | 0.545 |
| ss_hot_lowrc | 2.242 | 2.282 | 1.8 | 0.335 | 85.94 | 949 | 0.670 |
| ff_hot | 2.255 | 2.295 | 1.8 | 0.348 | 116.5 | 488 | 0.532 |

At tt the schematic benches give zt_1k 98.34 kOhm, bw 694 kHz (tb_ac) and in_10k 0.542 pA/rtHz (tb_noise), against 98.34 kOhm, 688 kHz and 0.548 pA/rtHz from the model.

With the extracted JPT_CORE (the same command without `--schematic`) at ss_cold, the whole circuit settles in 2.514 us and the model in 2.603 us (3.5 %), with q_wake 0.56 pC. At tt the transient of the core deck steps at about 20 fs from the PWRUP edge on with the extracted core, and neither tt nor ss_hot finished within the bench's 20 minutes.

Note that t_settle is not a smooth function of the parameters. VOUT undershoots by a few mV after the fall from the rail, and the figure jumps when the undershoot grazes the 4 mV band. A small change in the core can therefore move settle_err_pct by a few percent. At ss_hot most of the error comes from the exit from the rail. On transistors VOUT leaves the rail more gently than the model's slew, so VIN receives more charge through Rf during the fall and the tail starts 15 mV lower.

## Pulse trains

model/pulses.py plays a train of LED pulses through the model at the parameters of one corner. The channel wakes lead ahead of each pulse (0 by default, as in tb_wake), every pulse carries its own photocurrent with a cardiac modulation on it, and VOUT is read at READY. All pulses are integrated at once.

    python3 model/pulses.py build/signoff/jaspulsetia.sim.tb_model/spec/tb_model/tt/model_params.json --pulses 1000

The noise is an estimate from .noise, because ngspice devices make no noise in a transient. The input-referred density above is shaped by |Zt| and integrated from the pulse rate to 100 times the bandwidth, and the kT/C of the sampling capacitor is added. A seeded Gaussian draw of that size is added to each reading. The per-pulse SNR is the LED part of the reading over that noise.

With the defaults (10 ms period, 5 us pulses, 4 uA with 1 % modulation at 1.2 Hz) the model gives, for 1000 pulses:

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst settling error at READY (mV) |
|---|---|---|---|---|
| tt | 255 | 63.7 | 63.8 | below 0.001 |
| ss_hot_lowrc | 310 | 60.8 | 60.9 | below 0.001 |

The command refuses a pulse that ends before READY.

## Tests

tests/test_model.py checks the model against closed forms: the single-pole settle of an ideal OTA (t = RfCf ln(Iph Rf / 4 mV)) at two values of Cf, the charge sharing at PWRUP, the kick of q_wake / Cf that the gate charge gives VOUT and its decay with RfCf, Zt and the bandwidth of an ideal OTA, and the noise at 10 kHz. It checks the parameter extraction on a synthetic two-pole gain, a synthetic ramp and a synthetic charge pulse, that the ADC switch in the passive deck is driven by the sources of tb_wake, the choice of the worst pulse in both orders, and that a missing, garbled, non-finite or text parameter fails.
