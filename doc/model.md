# Behavioural model of the front end

The model in model/jpt_model.py describes the awake front end by its small-signal equations and the wake-up by a short time-domain integration. It uses numpy only. Every parameter comes from block runs that tb_model makes at the corner being judged. The model's settling time is compared there with the whole circuit on transistors, and tb_model also runs a few transistor cases that the model takes nothing from.

## Small signal

The OTA is a two-pole amplifier, A(s) = A0 / ((1 + s/p1)(1 + s/p2)) with p1 = 2 pi GBW / A0 and p2 = 2 pi f2. With Yf = 1/Rf + sCf across it and Yin = 1/Rsh + sCin at VIN, the transimpedance is

    Zt(s) = 1 / (Yf + (Yf + Yin) / A(s))

The -3 dB bandwidth is read from |Zt| on a fine frequency grid. The input-referred current noise is

    in^2 = 4kT/Rf + (en^2 + en_vcm^2) |Yf + Yin|^2,   en^2 = en_white^2 (1 + f_flicker / f)

VCM noise is taken at 10 kHz and treated as white. That is close to the truth below the C_VCM pole, which lies near 500 kHz.

## Wake-up

The wake-up runs on a fixed step of 1 ns or less and follows the steps of the real circuit:

- VIN, VOUT and VCM are held at AVSS until PWRUP. At PWRUP the sampling capacitor, which sits at v_hold, shares its charge with VOUT. In tb_wake the ADC switch is closed from the start, so nothing is shared.
- VCM charges from the string (vcm behind r_string) all the time, and while FASTCHG is high also from FAST_MID (v_fast behind r_fast, which holds the fast divider and the CMOS switch). VCM takes the exact exponential of each step, so that the stiff divider does not make the integration unstable.
- While PRECHG is high, VIN is fed from PRE_MID (v_pre behind r_precharge, the VIN divider and XMPRE). The two dividers are separate, so the precharge current no longer pulls VCM.
- The input pair puts q_wake on VIN and q_wake_vcm on VCM as its tail comes up. Each charge arrives at an even rate, over charge_span from t_charge on and over charge_span_vcm from t_charge_vcm on. The two inputs take different charges: the VIN input sees the first stage's output through the pair's gate-drain capacitance, and the VCM input does not.
- VOUT floats on Cf and C_hold until t_bias. The output stage then lifts it at slew_wake until it reaches v_start, at t_land, and from there the output relaxes by v_relax with tau_relax while the bias settles. This part of the wake-up does not depend on the input.
- From t_start the first stage integrates A0 (VCM - VIN) towards its target with time constant A0 / (2 pi GBW), at no more than slew_up or slew_down, and adds to the output above. It may wind past the rails by as much as t_recover takes to undo. VOUT follows through the second pole and is clipped to the output range.
- VIN integrates the current through Rf, the photocurrent, the precharge current and the Cf coupling of every VOUT step.
- When PRECHG falls, XMPRE puts q_release_vin on VIN and VIN is left to the loop. When FASTCHG falls, the fast-charge switch puts q_release_vcm on VCM, which then recovers on the string alone.

The sequencer times are not measured. Edges of CLK come first_edge plus whole periods after PWRUP, and an edge at or before PWRUP does not count, so the first counted edge is first_edge modulo the period. PRECHG, FASTCHG and READY then change on the edge after PRE_CYCLES, FAST_CYCLES and READY_CYCLES counts, read from the parameter defaults of rtl/jpt_seq.sv, because the synchroniser takes two edges first. With the shipped 1, 4 and 13 counts and the 125 ns clock, that is 0.255, 0.630 and 1.755 us for first_edge = 5 ns (the default of tb_wake) and 0.374, 0.749 and 1.874 us for first_edge = -1 ns (its late phase).

While VIN is pinned by the precharge, the loop is slow. The OTA sees r_precharge times the current that Rf and Cf do not supply, so VOUT approaches its final value with

    tau = Rf / (2 pi GBW r_precharge) + 1 / (2 pi GBW) + Rf Cf

On the extracted core the output stage lands between 0.24 us (ff_hot) and 0.38 us (ss_cold) after PWRUP, so PRECHG has fallen, or is about to, when the first stage takes over. The VIN precharge is not complete by then either, because r_precharge times the 18.5 pF at VIN is 0.14 to 0.17 us. What is left of the settling is the transimpedance response to the charge that VIN still needs, and it decays with Rf Cf. In tb_wake VOUT is still 70 mV (tt) to 125 mV (ss_cold) below its final value when FASTCHG falls, and only at ss_hot_lowrc and ff_hot does it pass the final value, by 8 and 4 mV. t_settle is therefore mostly where a slow exponential crosses the band edge, so a few mV in the state at the release move it by tens of ns.

t_settle is taken with the testbench's own functions from benches/measure.py. It is the last exit of VOUT from a 4 mV band around the mean of the last 1 us, searched back from the end of the run (4 us, read from the tran line of tb_wake) and measured from the middle of the PWRUP edge.

## Ambient-light mode

In the mode, JPT_AMB nulls the ambient while VIN is pinned and then holds a current that cancels it, and the sequencer adds AMB_SAMPLE and LED_ON. The model runs the same wake-up with the block's currents added at VIN:

- From PWRUP the floor resistor takes VIN / r_floor and the source pushes i_preset, the current that the replica preset has reached when FASTCHG falls. The preset itself is not followed in time.
- From the FASTCHG fall to the AMB_SAMPLE fall the null runs. The null path puts r_null beside Rf, and the servo draws Gm (VOUT - VIN - v_offset), clipped to i_pull and i_push, from C_H. The source's current I then rises at gm_eff(I) times that current over C_H. gm_eff is taken on a line in I, from gm_floor at the floor current to gm_full at 8 uA more.
- As AMB_SAMPLE falls, I drops by gm_eff q_hold / C_H, and the null path opens and puts q_null on VIN. q_hold holds the switch charge and also what the servo's swing feeds through the open switch up to READY, so it is placed whole at the hold.
- LED_ON steps the photocurrent by I_LED. The ambient may ramp from PWRUP.

AMB_SAMPLE falls after AMB_CYCLES counts, LED_ON one count later and READY LED_CYCLES counts after LED_ON. The counts are read from the parameter defaults of rtl/jpt_seq.sv like the others, which with 23 and 13 counts gives 3.005, 3.130 and 4.755 us for first_edge = 5 ns.

While the servo runs, an error current e at VIN shows as VOUT - VIN = e (Rf || r_null) once the TIA's own poles have passed, so the null is an integrator on C_H with

    tau = C_H / (Gm gm_eff (Rf || r_null))

The error of a reading at READY, as a current that reaches VOUT through Rf, has these parts (reading_error):

| Part | Current at READY |
|---|---|
| Servo offset | v_offset / (Rf \|\| r_null) |
| Unfinished null | (I_amb + I_floor - i_preset) exp(-(t_sample - t_fastchg) / tau) |
| Lag behind a ramp | ramp tau |
| Hold | gm_eff q_hold / C_H |
| Drift from the hold to READY | ramp (t_ready - t_sample) |
| Tail of the LED step | -I_LED exp(-(t_ready - t_led) / (Rf Cf)) |
| kT/C of the hold, rms | gm_eff sqrt(kT / C_H) |

The time-domain model holds every part but kT/C, together with the servo's limits and the TIA's poles, so the closed forms serve for budgets and for the tests. The servo offset reaches VOUT as v_offset (1 + Rf / r_null), about twice itself.

## Parameters

tb_model runs thirteen decks in its run folder, two at a time and the longest first. Seven are block runs, and every parameter comes from them. They are plain ngspice decks in model/decks, one a file:

| Deck | Circuit |
|---|---|
| model/decks/passive.sp | JPT_FB alone, and the bench ADC load open and closed |
| model/decks/core.sp | JPT_CORE open loop and with its input overdriven, .op, .ac and .noise |
| model/decks/step.sp | JPT_CORE waking with its input stepped around VCM, transient |
| model/decks/divider.sp | JPT_VCM awake, and two copies with both charge windows open, .op, .ac, .noise and transient |
| model/decks/vcm.sp | JPT_VCM alone, a balanced core and a core with its input below VCM, each on its own JPT_VCM, waking on the sequencer's windows |
| model/decks/amb.sp | JPT_AMB in the mode with its hold node driven: source and floor, hold node and servo, .op, slow ramps in a transient, and .ac |
| model/decks/amb_loop.sp | JPT_AMB on the sequencer's windows around an ideal TIA, transient |

Each deck is written into the run folder with the corner header and the cells that signoff gives included after its title line, so JPT_CORE, JPT_FB and JPT_VCM are their extracted netlists, and with its repository includes written out. Every deck then includes model_corner.sp, which tb_model writes into the run folder at each corner. It holds the values that the decks share with the extraction, as .param lines:

| Parameter | Value |
|---|---|
| t_wake | start of the 2 ns PWRUP edge, 0.2 us |
| t_prechg, t_fastchg | PRECHG and FASTCHG windows of the sequencer with the counts of rtl/jpt_seq.sv, 0.255 and 0.630 us |
| t_fastchg_long | FASTCHG window of the cores of the VCM deck, 1 us |
| overdrive | input overdrive of the core and step decks, 0.2 V |
| unbalance | VCM - VIN of the lower core, 40 mV |
| load_current | current drawn from the loaded dividers, 2 uA |
| t_sample, t_led, t_ready_amb | AMB_SAMPLE fall, LED_ON and READY in the mode, with the counts of rtl/jpt_seq.sv, 3.005, 3.130 and 4.755 us |
| i_amb, i_led, ramp, amb_en, t_edge | light and drive of the mode's runs, as tb_amb sets them: 4 uA, 4 uA, 0, 1 and 5 ns |
| c_wire_vcm, c_wire_pwrup_n, c_wire_vin, c_wire_vout | every capacitance that design/jpt_top_wires.sp gives the net, lumped to AVSS |

The decks that wake a core or the reference put the wire loads on VCM, PWRUP_N, VIN and VOUT. The passive deck drives the ADC switch with the two sources of tb_wake, copied, and tb_model refuses to run when they differ from those of benches/tb_wake.sp. The parameters come from the decks as follows:

| Parameter | Meaning | Block run |
|---|---|---|
| rf, cf | feedback network | passive.sp, .op at 0.5 V across JPT_FB and .ac at 100 kHz |
| v_hold, c_hold | ADC sampling capacitor before PWRUP, and its value | passive.sp, bench ADC load with SAMPLE and SAMPLE_N driven by the sources of tb_wake and VOUT at AVSS (.op), and closed (.ac) |
| a0, gbw, f2 | OTA gain, gain-bandwidth, effective second pole | core.sp, JPT_CORE open loop with the JPT_FB and ADC loads, .ac |
| cin | photodiode (15 pF) and OTA input (c_ota) | core.sp, drive current of the open-loop input at 100 kHz |
| en_white, f_flicker | OTA input noise | core.sp, .noise of the open loop, fitted from 100 Hz to 100 kHz |
| vout_high | output high limit | core.sp, .op with the input 0.2 V below VCM |
| slew_up, slew_down, t_recover | slew between 30 and 70 % of the swing, delay to leave the rail | step.sp, input stepped by 0.4 V around VCM |
| vcm, r_string | string alone | divider.sp, .op and .ac at 10 Hz of an awake JPT_VCM with FASTCHG and PRECHG low |
| c_vcm | VCM node | divider.sp, .ac at 100 kHz, plus c_ota |
| en_vcm | VCM noise at 10 kHz | divider.sp, .noise of the same JPT_VCM |
| v_fast, r_fast, v_pre, r_precharge | the two dividers with their switches | divider.sp, transient of two JPT_VCM with FASTCHG and PRECHG high from PWRUP, one open and one giving up 2 uA at VCM and at VIN, averaged from 0.5 to 0.7 us after PWRUP |
| q_release_vin, q_release_vcm | switch charge as PRECHG and FASTCHG fall | vcm.sp, JPT_VCM alone on the sequencer's windows, step of VIN_PRE (times 15 pF) and of VCM (times c_vcm less c_ota) |
| t_bias, slew_wake, t_land, v_start | output-stage rise | vcm.sp, balanced core |
| v_relax, tau_relax | relaxation after the rise | vcm.sp, balanced core |
| t_start | first stage takes over | vcm.sp, core with VIN 40 mV below VCM, against the balanced core |
| q_wake, t_charge, charge_span | charge that the waking input pair gives VIN | vcm.sp, balanced core, follower current plus c_ota VCM |
| q_wake_vcm, t_charge_vcm, charge_span_vcm | charge that the waking input pair gives VCM | vcm.sp, balanced core's VCM, fitted |
| r_floor | floor resistor with its switch | amb.sp, .op with the source's gate at AVDD and VIN at VDD/4 |
| gm_floor, gm_full | gm_eff of the source at the floor current and at 8 uA more | amb.sp, gate ramped from 1.9 to 0.2 V with VIN at VDD/4, slope of the current |
| c_hold | hold node, C_H and the source's gate | amb.sp, .ac at 100 kHz with the gate where the source gives the floor and 4 uA |
| c_vin | the block's load on VIN in the mode | amb.sp, .ac at 100 kHz of VIN at the same gate |
| gm_servo, v_offset | servo gain and offset | amb.sp, VOUT - VIN ramped from -0.3 to 0.3 V with the hold switch closed on a driven gate, line through +/-20 mV |
| i_pull, i_push | servo limits | the same ramp, its current at +0.3 and -0.3 V |
| r_null | null path | the same ramp, current of VOUT through +/-50 mV |
| i_preset | source current as FASTCHG falls | amb_loop.sp, VIN current of the block in the 20 ns before, plus the floor's |
| q_hold | hold charge to READY | amb_loop.sp, hold node from the 20 ns before the AMB_SAMPLE fall to the 20 ns before READY, times c_hold |
| q_null | null path's charge on VIN | amb_loop.sp, pulse of the VIN current across the fall against its levels before and after |

The dividers are measured in a transient because the RC timeout of JPT_VCM ends both windows in any steady state, so an .op sees them off. The window ends well before the earliest timeout (1.3 us). The solution uses the string alone for r_string, VCM with FASTCHG high for r_fast in parallel with it, and VIN for r_precharge, which VIN sees alone.

The balanced core wakes on its own JPT_VCM with the bias kick and the sequencer's PRECHG window. Both its inputs are on VCM, and its feedback network goes to a photodiode precharged by that JPT_VCM, so its output starts from where VOUT floats in the circuit. Its FASTCHG is held to 1 us so that the output can settle before VCM steps. The rise runs from where its slope first reaches a fifth of its steepest to its first peak (v_start), and slew_wake and t_bias are the slope and the start of a line through its 20 % and 80 % points. The relaxation is fitted to a line from 150 ns after the peak to the FASTCHG fall, and tau_relax gives the exponential the same area. t_start is where the second core, with its input 40 mV below VCM, parts from the balanced one by 3 mV. Before that the two outputs agree to a fraction of a mV, which is why the model lets the output stage wake without the input. All four times are moved back by 1 / (2 pi f2), because they are seen at VOUT and the model's first stage leads VOUT by its second pole. The charge timing is that of an even current with the same 10 % and 90 % points as the rise of the follower's charge.

VCM's charge is not a follower current, because VCM is driven by its own JPT_VCM. It is fitted to the balanced core's VCM from 0.15 to 0.6 us after PWRUP. That VCM is taken to be the model's reference with the fast divider on until the long FASTCHG falls, plus a charge q_wake_vcm that arrives at an even rate. The model's VCM is linear in that charge. So for every start and span on a 5 ns grid (starts up to 0.5 us, spans up to 0.4 us), the charge is the least-squares solution, and the start and span that leave the smallest residual are kept. Before 0.15 us, the dividers' own start-up differs from the model's exponential by up to 25 mV and would set the fit. The fit fails when it gives VCM under 1 fC or ends on the edge of its grid. On the extracted front end it gives 366 fC (ss_hot_lowrc) to 446 fC (ss_cold), against a VIN charge of 470 to 562 fC, and it starts within 15 ns of the VIN charge. With VCM given the VIN charge, the model's VCM peaked 3 to 4 mV high after PRECHG fell, and settle_err_pct reached 36 % (see the design failure notes).

GBW is found from the gain at 100 kHz and the dominant pole. f2 is chosen so that a single second pole gives the phase lag that the open loop shows at the loop crossover, GBW Cf / (Cf + Cin). c_vcm adds c_ota because the VCM half of the input pair is taken to load VCM as the other half loads VIN.

In amb_loop.sp VIN is held at VDD/4 and VOUT is VDD/4 plus 100 kOhm times the current that VIN needs, a TIA without poles, with 4 uA of ambient from the start and 4 uA more at LED_ON. Its core is there only for the bias diode on IBP_1U. The servo keeps running after the hold, so its output swings to a rail as VOUT - VIN grows at the hold and again at LED_ON, and the off hold switch passes some of that swing to C_H. At tt the hold node rose 1 mV as the switch opened, 4 mV more in the next 40 ns and came back to 1.5 mV above its held level after LED_ON. q_hold is that net change, so it is only right for an LED step near 4 uA.

The two sweeps of amb.sp are slow ramps over 100 us in a transient, because with the ngbehavior=hsa of signoff's .spiceinit every point of a .dc sweep of this deck needed gmin stepping, and 31 points took 2 minutes. The ramps move the gate and VOUT slowly enough that the charge currents they cause stay under 1 nA. The servo's ramp ends at +/-0.3 V, where the servo is still nearly linear, so i_pull and i_push are lower bounds and the model's null can only start more slowly than the block's. The hold node and VIN are each driven for the .ac in a copy of their own, with the gate where the source gives the floor and 4 uA.

The parameters are written to model_params.json in the run folder, those of the mode in its table "ambient". The transient of the step deck must not share a circuit with the cores of the core deck, because the extracted core's transient beside the open loop with its 1 F drive capacitor and 1 GH inductor did not finish within 10 minutes. A stuck deck is stopped by the bench's limit in the models configuration (20 minutes), which fails the bench. A time limit of each deck's own, 8 minutes, failed every corner of a CI run on a loaded machine, where the VCM deck took longer, so the decks have none. The transient decks save only the vectors they write. On the extracted core the whole bench takes 95 to 130 s a corner with two ngspice runs at a time.

## Comparison

The other six decks are transistor runs that the model takes nothing from: tb_wake as its deck writes it (wake), tb_wake with i_dark=8u i_step=0 (wake_lit), tb_wake with t_edge=-1n (wake_late), tb_ac, tb_noise and model/decks/amb_wake.sp (amb_wake). amb_wake is JPT_IP in the mode with 4 uA of ambient before PWRUP and a 4 uA LED step at LED_ON, one run of tb_amb, which runs nine. tb_model refuses it unless its drive, light and loads are the lines of benches/tb_amb.sp. It runs to 6 us, so that its final value is the mean of the last 1 us as in tb_wake. Each is built from the bench file with its includes written out, its .param lines set and its output files renamed, so they can share the run folder, and is run with the header and cells after its title line as the model decks are. tb_model prints the model's figure, the transistor figure and their difference, always as an absolute percentage of the transistor figure. settle_err_pct is a locked row (model_settle, at most 10 %), and amb_settle_err_pct the project's row of the mode (model_amb_settle, at most 10 %). t_settle in the mode runs from PWRUP, so it holds the 3.13 us to LED_ON that the sequencer fixes, and the 10 % leaves the LED step's own settling about 0.4 us of room.

The figures below are from `signoff sim signoff/jaspulsetia.toml tb_model --corner CORNER -j 2`, one corner at a time, on the extracted JPT_CORE, JPT_FB, JPT_VCM and JPT_AMB with the wiring between them, and the sequencer in d_cosim. The runs were made on commit 800e857 and the commits after it that change only model/pulses.py, the tests, the notes and the form of Params.from_dict.

| Corner | t_settle, transistors (us) | t_settle, model (us) | settle_err_pct | t_settle in the mode, transistors (us) | t_settle in the mode, model (us) | amb_settle_err_pct |
|---|---|---|---|---|---|---|
| tt | 1.104 | 1.133 | 2.62 | 4.111 | 4.125 | 0.35 |
| ss_cold | 1.506 | 1.541 | 2.34 | 4.577 | 4.576 | 0.02 |
| ss_hot | 1.168 | 1.202 | 2.85 | 4.578 | 4.582 | 0.08 |
| ss_hot_lowrc | 1.186 | 1.132 | 4.52 | 4.179 | 4.176 | 0.07 |
| ff_hot | 0.968 | 1.073 | 10.77 | 4.643 | 4.643 | 0.01 |

model_amb_settle is met at every corner. model_settle is missed at ff_hot. The model's figure there is the same as before JPT_AMB was connected (1.073 us, and the model of 6992f11 gives 1.0727 us from the same parameters), while the transistors' fell from 0.993 to 0.968 us when JPT_AMB joined the front end with the mode off. None of the model decks holds JPT_AMB in the front end, so its loads on VIN, VOUT and IBP_1U with the mode off are missing from the wake-up parameters. The held-out lit case moved the same way, and at tt the run of 6992f11 before the mode's model gave the same settle_err_pct (2.6186) and settle_lit_err_pct (9.0191) as these runs.

In the mode, t_settle is set by LED_ON and the LED step, and the model follows the transistors to 15 ns at every corner. VOUT - VCM at the AMB_SAMPLE fall and its final value are held out:

| Corner | At the hold, transistors (mV) | At the hold, model (mV) | Final, transistors (mV) | Final, model (mV) |
|---|---|---|---|---|
| tt | -1.08 | -0.03 | 394.54 | 394.66 |
| ss_cold | -0.70 | 0.50 | 441.17 | 441.22 |
| ss_hot | -0.72 | 1.54 | 460.39 | 461.53 |
| ss_hot_lowrc | -0.99 | -0.02 | 344.30 | 345.02 |
| ff_hot | -1.53 | 0.49 | 463.08 | 464.48 |

The final values agree within 1.4 mV. At the hold the transistors sit 1 to 2.3 mV below the model at every corner, which the model does not explain yet. The OTA's offset is not in the model.

We checked the decks of model/decks against the decks that tb_model used to write out from its own text, with `signoff sim signoff/jaspulsetia.toml tb_model` at tt and at ss_hot on each. Every figure that the bench prints, from the model and from the transistors, came out the same to the digits printed (at tt, t_settle 1.133 us from the model and 1.1281 us from the transistors, settle_err_pct 0.43867; at ss_hot, 1.2014 us, 1.2381 us and 2.962). The fitted parameters agreed to within two parts in a billion.

The held-out figures of the mode-off runs come from the same runs:

| Corner | settle_lit_err_pct | settle_late_err_pct | zt_err_pct | bw_err_pct | noise_err_pct |
|---|---|---|---|---|---|
| tt | 9.02 | 5.83 | below 0.001 | 0.99 | 1.07 |
| ss_cold | 11.80 | 0.76 | below 0.001 | 0.80 | 0.89 |
| ss_hot | 13.72 | 3.24 | below 0.001 | 0.84 | 0.89 |
| ss_hot_lowrc | 0.47 | 12.70 | below 0.001 | 0.94 | 1.57 |
| ff_hot | 10.27 | 4.13 | below 0.001 | 0.75 | 0.74 |

These held-out figures gate nothing.

At every corner the model's bandwidth is 0.7 to 1.0 % low and its noise 0.7 to 1.6 % high, both on the safe side. The transimpedance at 1 kHz is Rf at every corner, so its agreement tests only the passive deck.

Note that t_settle is not a smooth function of the parameters. It jumps when an overshoot grazes the 4 mV band, and elsewhere it is set by a slow exponential crossing the band edge. On the schematic core, during development, leaving the relaxation out moved settle_err_pct at tt by about 20 points, so a change in the core can move the figure by several percent. The late case uses the start-up of the balanced core with PRECHG at its default fall, although the bias kick lasts 119 ns longer there.

## Pulse trains

model/pulses.py plays a train of LED pulses through the model at the parameters of one corner. The channel wakes lead ahead of each pulse (0 by default, as in tb_wake), every pulse carries its own photocurrent with a cardiac modulation on it, and VOUT is read at READY. All pulses are integrated at once.

    python3 model/pulses.py RUN/spec/tb_model/CORNER/model_params.json --pulses 3000

RUN is the --out folder of a tb_model run. The noise is an estimate from .noise, because ngspice devices make no noise in a transient. The input-referred density above is shaped by |Zt| and integrated from the pulse rate to 100 times the bandwidth, and the kT/C of the sampling capacitor is added. A seeded Gaussian draw of that size is added to each reading, so the readings carry white noise from pulse to pulse. The per-pulse SNR is the LED part of the reading over that noise.

The cardiac SNR is measured from the played readings. A sine with an offset is fitted by least squares at every rate from 0.5 to 3 Hz, on a grid of a tenth of the record's frequency resolution, and the rate whose fit takes the most power is kept. The cardiac power is half the square of its amplitude. cardiac_snr_db compares it with the mean square of what the fit leaves, one reading at a time. cardiac_snr_band_db compares it with the part of the residual's periodogram from 0.5 to 3 Hz, which is what a filter over the heart-rate band would pass. The command refuses a pulse that ends before READY and a record shorter than two cycles at 0.5 Hz.

With the defaults (10 ms period, 5 us pulses, 4 uA with 1 % modulation at 1.2 Hz) the model gives, for 3000 pulses (30 s), at the parameters of the tb_model runs above:

| Corner | Noise at VOUT (uV rms) | Lowest SNR (dB) | Median SNR (dB) | Worst settling error at READY (mV) | Cardiac amplitude (uV) | Cardiac SNR, each reading (dB) | Cardiac SNR, 0.5 to 3 Hz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 247 | 63.9 | 64.0 | 0.77 | 3940 | 21.1 | 34.2 |
| ss_hot | 242 | 65.5 | 65.5 | 1.04 | 4591 | 22.6 | 35.7 |
| ss_hot_lowrc | 299 | 61.1 | 61.2 | 0.15 | 3438 | 18.2 | 31.4 |

With white noise, the band figure is the per-reading one plus 10 log10(50 Hz / 2.5 Hz) = 13 dB. 3000 pulses put 75 periodogram bins in the band, which leaves the band figure about 0.5 dB of scatter from the draw.

### Ambient light

`python3 model/pulses.py PARAMS --mains --plot PNG` plays the mains cases of the datasheet: 30 s of pulses at 100, 99, 25 and 24.3 Hz, under no ambient and under an ambient that flickers at full depth between 0 and 8 uA at 100 or 120 Hz, each with the mode off and on. It prints a line for each case and draws the in-band cardiac SNR. The ambient of each wake-up is taken as a level and a slope at its PWRUP, which is exact to 0.02 nA over the 5 us of a wake-up. The flicker starts a quarter period into its cycle, at mid-level and rising fastest.

With the mode on, every pulse is a wake-up of ambient_wake with its own level, slope and LED current, read at the mode's READY. With the mode off, every pulse is a lit wake-up read at READY less a dark wake-up 10 us later, and a lit photocurrent above 8 uA counts as outside the range. The model stays linear up to vout_high there, so the mode-off SNR is an upper bound. Each reading carries a seeded Gaussian draw of the TIA's noise as above, the shot noise of its light (2 q I, shaped by |Zt|^2 like the TIA's white part), and with the mode on the thermal noise of the floor and of the source, taken as 4kT (1 / r_floor + gm_eff), and gm_eff sqrt(kT / C_H) Rf for the hold. The dark reading doubles the TIA's share with the mode off. The table of the tt run is in the datasheet, under Pulsed operation.

## Tests

tests/test_model.py checks the model against closed forms: the single-pole settle of an ideal OTA (t = RfCf ln(Iph Rf / 4 mV)) at two values of Cf, the charge sharing at PWRUP, the kick of q_wake / Cf that the gate charge gives VOUT and its decay with RfCf, the gate charge arriving whole over its span, the rise of the waking output at slew_wake and its landing, the relaxation of a waiting output, the precharge of a sleeping VIN with r_precharge times its capacitance, the slow loop against a pinned VIN at two values of r_precharge, the release of VIN as PRECHG falls, the charge of VCM beside the string and its recovery on the string alone, a VCM that the precharge current leaves alone, a VCM wake charge that VIN does not see, the switch charges at their own falls, the sequencer times at three first edges, Zt and the bandwidth of an ideal OTA, and the noise at 10 kHz. It checks the extraction on a synthetic two-pole gain, a synthetic ramp, a synthetic balanced wake-up at two slews, a synthetic charge pulse, the VCM charge fitted to a synthetic balanced VCM at two timings and a VCM without a charge, divider levels at two scales, two impossible dividers and synthetic switch steps. It also checks that model_corner.sp gives the windows, drives and wire loads, that every deck of model/decks has its title line, includes model_corner.sp, ends with .end and uses no parameter that model_corner.sp does not give, that every JPT_VCM instance in the decks has every port of the cell, that the transient is kept apart from the open loop, that the ADC switch in the passive deck is driven by the sources of tb_wake and that a deck driving it otherwise is refused, that a deck runs with the header and cells after its title, that the bench decks set their parameters and own their files, the choice of the worst pulse in both orders, and that a missing, garbled, non-finite or text parameter fails.

For the mains cases it checks the level and slope of the flicker at known phases, the share of lit readings outside the range against its closed form, a steady ambient that the dark reading removes, the refusal of the mode without its parameters and the plot. For the mode it checks the null's decay against tau, the servo offset reaching VOUT as v_offset (1 + Rf / r_null), the hold charge as gm_eff q_hold / C_H, the lag and drift of a ramp, a preset far off left unfinished at the hold, the LED step settling from LED_ON with Rf Cf, the floor and preset before the null, gm_eff along its line, and the times of AMB_SAMPLE, LED_ON and READY at both clock phases with the counts read from the RTL. It checks the extraction of the source's gm_eff, the servo's gain, offset and limits with the null path, the hold and null charges of two synthetic runs, the settling of a synthetic run of the mode, and that a run ending before READY, a source that does not fall, a servo that does not change sign, a missing or renamed printed value, a garbled or missing table and a whole-circuit deck lit otherwise than tb_amb all fail, as do mode parameters that are negative, unknown, missing, text or not finite.

The cardiac SNR is checked on readings with a known per-reading SNR of 10 and 20 dB. It must read within 0.5 dB, and the band figure within 1 dB, so an error of a factor of 2 in power (3 dB) fails, which a further test confirms in both directions. Readings that are not finite, not one row, shorter than two cycles, sampled too slowly for the band or not numbers must fail.
