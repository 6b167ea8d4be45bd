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

- VIN, VOUT and VCM are held at AVSS until PWRUP. At PWRUP the sampling capacitor, which sits at v_hold, shares its charge with VOUT. In tb_wake the ADC switch is closed from the start, so nothing is shared.
- While FASTCHG is high, FAST_MID is a source v_fast behind r_fast. It feeds VCM through the fast-charge switch (r_switch) and VIN through the precharge switch (r_precharge). The string (vcm behind r_string) charges c_vcm all the time. VOUT floats on Cf and C_hold until the bias is up (t_bias).
- The input pair puts q_wake on each input as its tail comes up. The charge arrives at an even rate over charge_span from t_charge on, and the precharge switch drains most of it from VIN again.
- From t_bias to t_start the waking OTA does not follow its input. Its output goes to v_start, the level at which a balanced start-up leaves it.
- After t_start the first stage integrates A0 (VCM - VIN) towards its target with time constant A0 / (2 pi GBW), at no more than slew_up or slew_down. It may wind past the rails by as much as t_recover takes to undo. VOUT follows through the second pole and is clipped to the output range.
- VIN integrates the current through Rf, the photocurrent, the precharge current and the Cf coupling of every VOUT step.
- When FASTCHG falls (FAST_CYCLES clocks after the release, 0.755 us after PWRUP in tb_wake), the two switches put their channel charge on VIN and VCM (q_release_vin, q_release_vcm). VIN is released to the loop and VCM recovers on the string alone.

VCM takes the exact exponential of each step, so that a stiff divider does not make the integration unstable.

While VIN is pinned, the loop is slow. The OTA sees r_precharge times the current that Rf and Cf do not supply, so VOUT approaches its final value with

    tau = Rf / (2 pi GBW r_precharge) + 1 / (2 pi GBW) + Rf Cf

which is 0.89 us at tt. The same current loads FAST_MID, so VCM sits 1 to 2 mV low at the end of the precharge in tb_wake. The fast-charge switch takes another 0.4 to 0.6 mV from VCM as it opens. VCM then returns with r_string c_vcm (0.25 to 0.42 us). The current that charges the photodiode along with it flows through Rf, so VOUT overshoots its final value by several times the VCM step (4 mV at ss_hot_lowrc). Without the switch charge the model's overshoot stays inside the 4 mV band there, and its t_settle is 18 % early.

The start-up is the largest single effect. On transistors the output stage comes up before the first stage takes control, and VOUT rises by about 0.5 V and falls back within 0.2 us, whatever the input does. A core that wakes with VIN tied to VCM shows the same hump, and at t_start tb_wake is within 20 mV of where that core lands. A model that follows its input from t_bias on is 0.2 V low at the end of the hump, and its agreement with tb_wake at tt (3 %) comes from errors that cancel.

t_settle is taken with the testbench's own functions from benches/measure.py. It is the last exit of VOUT from a 4 mV band around the mean of the last 1 us, searched back from the end of a 12 us run and measured from the middle of the PWRUP edge.

## Parameters

tb_model writes six decks into its run folder and runs them two at a time, the longest first. Each deck includes the corner header and the cells that signoff gives, so the core is the extracted JPT_CORE wherever it has a layout.

| Parameter | Meaning | Source |
|---|---|---|
| rf, cf | feedback network | passive deck, .op at 0.5 V across JPT_FB and .ac at 100 kHz |
| v_hold, c_hold | ADC sampling capacitor before PWRUP, and its value | passive deck, bench ADC load with SAMPLE and SAMPLE_N driven by the sources of tb_wake and VOUT at AVSS (.op), and closed (.ac) |
| a0, gbw, f2 | OTA gain, gain-bandwidth, effective second pole | core deck, JPT_CORE open loop with the JPT_FB and ADC loads, .ac |
| cin | photodiode (15 pF) and OTA input (c_ota) | core deck, drive current of the open-loop input at 100 kHz |
| en_white, f_flicker | OTA input noise | core deck, .noise of the open loop, fitted from 100 Hz to 100 kHz |
| vout_high | output high limit | core deck, .op with the input 0.2 V below VCM |
| slew_up, slew_down, t_recover | slew between 30 and 70 % of the swing, delay to leave the rail | step deck, input stepped by 0.4 V around VCM |
| t_bias | PWRUP to a working OTA | VCM deck, JPT_CORE waking on JPT_VCM with VIN at AVSS |
| t_start, v_start | end of the start-up and the output level it leaves | VCM deck, JPT_CORE waking with VIN following VCM |
| q_wake, t_charge, charge_span | charge that the waking input pair gives each input, and when it arrives | VCM deck, charge through the follower plus c_ota VCM |
| q_release_vin, q_release_vcm | channel charge of the precharge and fast-charge switches as FASTCHG falls | VCM deck, step of the precharged photodiode (times 15 pF) and of VCM (times c_vcm) |
| vcm, v_fast | string and fast divider, unloaded | divider deck, .op of awake JPT_VCM |
| r_fast, r_switch, r_precharge, r_string | divider network | divider deck, .ac at 10 Hz with a unit current into VIN or VCM |
| c_vcm | VCM node | divider deck, .ac at 100 kHz with FASTCHG low, plus c_ota |
| en_vcm | VCM noise at 10 kHz | divider deck, .noise of an awake JPT_VCM |

GBW is found from the gain at 100 kHz and the dominant pole. f2 is chosen so that a single second pole gives the phase lag that the open loop shows at the loop crossover, GBW Cf / (Cf + Cin). t_bias places the start of the model's slew so that it passes mid-swing when the waking core does.

The network is solved from four impedances. With a = r_fast, b = r_switch, p = r_precharge and s = r_string, the string alone gives s, VCM with FASTCHG high gives (a + b) || s, and a current into the precharge input gives p + a || (b + s) at VIN and a s / (a + b + s) at VCM. The two switches are the same device at the same bias, and the solution gives them the same resistance to 1 ppm. c_vcm adds c_ota because the VCM half of the input pair is taken to load VCM as the other half loads VIN.

t_start is where the balanced output last leaves a 10 mV band around its later drift, which is fitted from 0.9 to 1.1 us after PWRUP. The drift comes from the offset. Moving the band between 4 and 20 mV changes t_settle at tt by 0.1 %. The charge timing is that of an even current with the same 10 % and 90 % points as the follower's charge.

The FASTCHG fall (0.755 us) and READY (4.63 us) come from the sequencer counts, read from the parameters of rtl/jpt_seq.sv, and the testbench clock. They are not measured. The parameters are written to model_params.json in the run folder. The sixth deck is tb_wake itself, built from benches/tb_wake.sp with its includes written out, $ROOT replaced and the kit buffer cell added. Its t_settle is measured by measure.wake.

The transient of the step deck must not share a circuit with the cores of the core deck. With the extracted core at tt, the transient takes about 1 minute alone, 1.7 minutes beside the high-limit core and 4.5 minutes beside the open loop with its 1 F drive capacitor and 1 GH inductor. With all three cores it did not finish within 10 minutes, and the earlier combined deck, which also ran .op, .ac and .noise first, did not finish within the bench's 20 minutes at tt and ss_hot. Every deck has a time limit of 8 minutes, so that a stuck run fails with its name instead of holding the bench. The transient decks save only the vectors they write.

## Comparison

The figures below are from `signoff sim signoff/jaspulsetia.toml tb_model --corner CORNER --out RUN`, one corner at a time, with FAST_CYCLES = 5. The transistor side is the whole circuit with the extracted JPT_CORE, JPT_VCM and JPT_FB as schematics, and the sequencer in d_cosim. The model side uses that corner's parameters, which come from the same cells. The whole bench takes 100 to 160 s a corner on one machine, with two ngspice runs at a time.

| Corner | t_settle, transistors (us) | t_settle, model (us) | settle_err_pct | q_wake (pC) | zt_1k, model (kOhm) | bw, model (kHz) | in_10k, model (pA/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 1.438 | 1.455 | 1.17 | 0.532 | 98.34 | 708 | 0.548 |
| ss_cold | 1.913 | 1.927 | 0.69 | 0.561 | 109.7 | 529 | 0.487 |
| ss_hot | 1.756 | 1.720 | 2.05 | 0.491 | 114.7 | 516 | 0.545 |
| ss_hot_lowrc | 1.603 | 1.600 | 0.20 | 0.469 | 85.94 | 976 | 0.670 |
| ff_hot | 1.806 | 1.794 | 0.68 | 0.506 | 116.5 | 499 | 0.532 |

From the end of the start-up on, the model's VOUT, VIN and VCM follow tb_wake within a few mV at tt. Before that, VIN rises up to 20 mV behind the transistor VIN. The model takes the switch resistance at its final bias, while the transistor switch is stronger as long as VIN is low. The OTA is not yet awake then.

Note that t_settle is not a smooth function of the parameters. The figure jumps when an overshoot or undershoot grazes the 4 mV band, so a small change in the core can move settle_err_pct by a few percent.

## Pulse trains

model/pulses.py plays a train of LED pulses through the model at the parameters of one corner. The channel wakes lead ahead of each pulse (0 by default, as in tb_wake), every pulse carries its own photocurrent with a cardiac modulation on it, and VOUT is read at READY. All pulses are integrated at once.

    python3 model/pulses.py build/signoff/jaspulsetia.sim.tb_model/spec/tb_model/tt/model_params.json --pulses 1000

The noise is an estimate from .noise, because ngspice devices make no noise in a transient. The input-referred density above is shaped by |Zt| and integrated from the pulse rate to 100 times the bandwidth, and the kT/C of the sampling capacitor is added. A seeded Gaussian draw of that size is added to each reading. The per-pulse SNR is the LED part of the reading over that noise.

With the defaults (10 ms period, 5 us pulses, 4 uA with 1 % modulation at 1.2 Hz) the model gives, for 1000 pulses:

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst settling error at READY (mV) |
|---|---|---|---|---|
| tt | 252 | 63.8 | 63.9 | below 0.001 |
| ss_hot_lowrc | 305 | 60.9 | 61.0 | below 0.001 |

The command refuses a pulse that ends before READY.

## Tests

tests/test_model.py checks the model against closed forms: the single-pole settle of an ideal OTA (t = RfCf ln(Iph Rf / 4 mV)) at two values of Cf, the charge sharing at PWRUP, the kick of q_wake / Cf that the gate charge gives VOUT and its decay with RfCf, the gate charge arriving whole over its span, the precharge of a sleeping VIN with r_precharge times its capacitance, the slow loop against a pinned VIN at two values of r_precharge, the pull of the photocurrent on VCM and its recovery on the string, the landing of a waking OTA at v_start, Zt and the bandwidth of an ideal OTA, and the noise at 10 kHz. It checks the extraction on a synthetic two-pole gain, a synthetic ramp, a synthetic charge pulse, a divider network at two scales, an impossible network and a synthetic start-up. It also checks that every JPT_VCM instance in the decks has every port of the cell, that the transient is kept apart from the open loop, that the ADC switch in the passive deck is driven by the sources of tb_wake, the choice of the worst pulse in both orders, and that a missing, garbled, non-finite or text parameter fails.
