# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic.

## Core (JPT_BIAS, JPT_OTA)

- **Flicker noise of the mirror load.** The first cut read 1.64 pA/rtHz at 10 kHz (tt), with the OTA near 155 nV/rtHz. Each undegenerated unit NMOS of the load had about seven times the flicker noise of a pair device. We put five res_high_po units under each load device and raised the load to 32 units, and the OTA now reads 28 nV/rtHz.
- **Pair in triode from the degeneration drop.** Eight units (80 kOhm) under the load lifted the diode node to 1.15 V at ss_hot with high passives, against TAIL at 1.18 V. That gave 37 mV of offset and cut GBW to 0.69 MHz. Five units leave the VIN device 0.27 V above Vdsat there.
- **Output source near the edge of saturation.** The first VBPC left 15 mV above Vdsat. The output stack went to 100 + 100 units at 0.5 uA a unit and the VBPC diode runs at eight times the source density, which leaves 40 to 48 mV at every corner.
- **GBW and phase margin short.** With Cc of 1.8 pF and Rz of three units in parallel, GBW was 6.3 MHz at tt and 5.0 MHz at ss_hot, and the loop had 56 deg at ss_hot_lowrc. Cc of eight units (1.6 pF) and Rz of one unit put the zero on the output pole: 8.0 and 6.5 MHz, and 61 deg.
- **Cascode sources floating while powered down.** With VBP and VBPC clamped to AVDD, both PMOS of the bias stack (XMPBP, XMPBPC) and of the output stack (XMPO, XMPOC) are off, so BP_SRC and OUT_SRC were held only by leakage. Their impedance to the rails was 49 GOhm and 4.9 GOhm at tt and 3.8 GOhm and 0.38 GOhm at ss_hot (small-signal, powered-down core). A unit PMOS clamp on PWRUP now ties each to AVDD (XMSBPS, XMSOS), in the form of the clamps on VBP and VBPC. The OTA's open-loop GBW and gain and the core's powered-down AVDD current (0.32 nA at tt, 0.53 nA at ff_hot) are unchanged to four digits.

## Common-mode reference (JPT_VCM)

- **VCM low with unit string switches.** VCM read 0.438 V at tt, because a unit PMOS (9.7 kOhm on) sat in the upper section only and upset the 9 to 3 ratio. The top switch is now three units and the bottom switch two, which keeps the ratio (VCM 0.4504 V at tt, within 0.5% of AVDD/4 at every corner). The fast divider's switches scale with it.
- **C_VCM under 10 pF at low passives.** 55 MIM units gave 9.8 pF there, so C_VCM is 60 units (10.7 pF).

- **Wake-up spent on the photodiode.** After PWRUP the loop had to charge the 15 pF photodiode from its power-down clamp at AVSS to VCM through Rf, with VOUT on the rail, which took about 0.8 us and put the worst wake-up at 2.6 us (ss_hot, extracted core) and 3.8 us with 8 uA of light on before PWRUP. A unit NMOS switch now takes VIN to the fast divider's tap while FASTCHG is high, and the worst wake-up is 2.2 us in both cases.
- **Reading ready at 2 us, first attempt: reset switch across Rf.** PRECHG took VIN to the fast divider and shorted VOUT to VIN through a unit NMOS, so the loop started as a follower with VIN at VCM and Cf empty. VOUT then had the whole Iph Rf (0.93 V at 8 uA) to cover, and with the first CLK edge 1 ns before PWRUP (release 0.375 us) the 8 uA cases missed the 4 mV band at READY by up to 0.9 mV at ss_cold and ff_hot (tb_wake, schematic). Without the short the pinned loop already steers most of the photocurrent into Rf, so the switch was removed.
- **Second attempt: VIN and VCM on one tap, OTA waking late.** With VIN on FAST_MID, charging the 15 pF photodiode held VCM 20 to 45 mV short at the hand-over, and the charge that VIN then drew through Rf overshot VOUT by up to 0.2 V (ff_hot, 1 uA). On the extracted core the OTA woke 0.45 us after PWRUP at ss_cold, after the hand-over at both clock phases, and the 8 uA cases read 7.7 mV off at READY (tb_wake, extracted core). VIN now has a divider of its own (four string copies, on during PRECHG only), and a replica diode of 38 units at the reference's 0.25 uA a unit holds IBP_1U at its final voltage during PRECHG, which brings the OTA up within about 0.2 us. A replica at three times the density (12 units) overdrove the bias while it was held and was worse at ff_hot.
- **VCM dip as the fast charge ended.** The first gating turned the divider's head off and its tie on one gate before the VCM switch opened, so FAST_MID fell while still connected and VCM stepped by -7.5 mV (tt, schematic). The VCM switch now opens first, then the head with its tie, then the foot.
- **Timeout too short at low passives.** With 25 MIM units the timeout ended the fast charge 0.86 us after PWRUP at ss_hot_lowrc, 0.1 us after the latest counted fall. It now has 40 units and ends it 1.33 us after PWRUP there (tb_stopclk, schematic).
- **Energy of a reading over 0.4 nJ.** With eight copies in the fast divider a reading took 0.439 nJ at tt, of which the divider drew about 0.13 nJ (signoff run, extracted core). Four copies gave 0.370 nJ, but VCM then settled only at 0.78 us at ff_hot, after FASTCHG had fallen at 0.63 us, and the 1 uA reading was 2.71 mV off at READY against 1.82 mV before (tb_wake at tt and ff_hot, extracted core). Five copies give 0.387 nJ at tt and 2.18 mV at ff_hot, and the divider now has five. These figures have the first CLK edge 5 ns after PWRUP. With it 1 ns before, five copies take 0.438 nJ at tt, because everything runs one period longer. Once JPT_VCM was drawn, its extracted C_VCM was 14.7 pF at tt instead of 12.4 pF, and with five copies VCM settled only after FASTCHG fell (0.73 us at tt, signoff run, extracted front end). Eight copies brought that back to 0.59 us at ss_cold but left the worst reading error there at 3.30 mV against 3.40 mV with five (tb_wake at ss_cold, extracted front end), so the divider is not what sets that margin, and five copies stay. The energy target stays open.
- **String filter against supply ripple.** 200 MIM units (0.020 mm2) at the middle of the string, charged from the fast divider's matching tap during FASTCHG, raised the rejection of VOUT - VCM at 100 kHz by only 1.6 to 3.5 dB (tb_psrr, every corner, extracted core). The fast divider could not charge the 41 pF within the window, so at ss_cold VCM was 35 mV short at READY and the reading VOUT - VCM was about 37 mV off, while the tb_wake rows on VOUT still passed. The filter was not kept, and doc/vcm_fb.md gives the reasons.
- **Larger Cf for a faster recovery.** Cf of 18 and 21 units made the loop overdamped, and the worst wake-up grew from 1.58 to 2.2 and 2.6 us (tb_wake grid, schematic). Cf stays at 15 units.

## Drawn front end

- **Reading margin and model on the extracted blocks.** With JPT_FB and JPT_VCM simulated from their layouts, Cf grew by 0.16 pF (the coupling of the MIM plates, doc/layout_fb.md) and C_VCM by 2.3 pF. The worst reading error at READY rose from 1.82 to 3.40 mV (ss_cold, 8 uA, late clock phase), and the model's settling time at ss_hot_lowrc went from 5.8 % to 36 % off (signoff run, extracted front end). The small-signal loops still agree (phase margin 59.1 deg in the model, 59.0 deg in tb_loop), but after PRECHG falls the transistors dip to -102 mV below the final VOUT where the model gives -66 mV. Their overshoot then peaks at 4.97 mV, just outside the 4 mV band, and the model's at 3.26 mV, so one settles at 1.14 us and the other at 0.73 us. The model misses part of what the drawn blocks add to the release of VIN. The row stays open in signoff/pending.
- **Model decks with the old wire estimates.** tb_model's decks still put the schematic top's 30 fF on VCM and 20 fF on PWRUP_N after JPT_TOP took its wiring from the floorplan. They now lump every capacitance of design/jpt_top_wires.sp on VCM, PWRUP_N, VIN and VOUT, which moved settle_err_pct by at most 0.17 points (tb_model at each corner, extracted front end).
- **Straps against the MIM plate.** The first drawing of JPT_FB failed capm.2b_a in the KLayout deck and capm.11 in Magic's, because the VIN and VOUT straps ran closer to the bottom plate than 1.2 um (1.34 um to capm). They now keep 1.5 um, and the VOUT strap joins the plate without a notch (signoff/jaspulsetia_fb.toml, DRC).
- **Trunks side by side in the floorplan.** The first channel had the trunks at a 1.2 um pitch in the order of the port list, and the extraction gave 28.9 fF between VIN and VOUT, 23.3 fF between VCM and VIN and 22.5 fF between IBP_1U and PWRUP. VIN now runs next to the blocks with AVSS beside it, AVDD separates VOUT from VCM, the logic runs outside and the pitch is 2 um, which leaves 0.4 fF between VIN and VOUT (layout/jpt_top_layout.py, Magic extraction of the wiring).
- **Circuit faults on a drawn block.** The planted faults rf_short_unit and cf_five_units patch design/jpt_fb.sp, which the models configuration no longer simulates once JPT_FB has its layout, so neither moved its row. Both now rebuild the block's GDS from the patched schematic.

## Sequencer (jpt_seq)

- **Powered-down current over budget.** The kit clock gate contains two clock inverters that switch on every CLK edge whatever its enable, which cost 0.174 uA at ff_hot with CLK running. A kit or2b_1 ahead of the gate holds its clock input high while PWRUP is low, and the sequencer now draws 0.0046 uA there. The hold level is high so that PWRUP never makes a rising clock edge.
- **Unsuitable cells from synthesis.** Yosys chose lpflow isolation buffers, which the stock flow refuses. The netlist that the benches simulate now comes from the flow's own synthesis, whose platform excludes those cells.
- **Port order from write_cdl.** The cell netlist came out with its ports sorted by name. The script rewrites the subcircuit line to the port order of the d_cosim view.
- **Silent library build failure.** vlnggen exits 0 when the build fails. The make rule removes the old library first and checks that a new one exists.
- **Flops not cleared in the Verilator bench.** The asynchronous clear acts on an edge in simulation, and PWRUP started low with random flop values. The bench starts PWRUP high and drops it at 1 ns.

## Benches and measurements

- **Tian probe read a loop gain of 2.** A one-line formula with the wrong sign convention gave 2 instead of 990 on an ideal loop of known gain. The measurement now forms the voltage and current ratios of the two injections and combines them in Middlebrook's form, and the ideal loop stays as a known-answer test.
- **meas refused on .noise.** ngspice measures only tran, dc, ac and sp results, so tb_noise runs a single-point noise analysis at 10 kHz and reads the spectrum vectors directly.
- **Complex columns in wrdata.** wrdata repeats a complex vector's name over its real and imaginary columns, which first read as two real vectors. The reader pairs such columns.
- **Start level of the ADC capacitor.** With the sampling switch open before PWRUP, the capacitor's level was set by leakage in the operating point (0.87 V at tt, 0.05 V at ff_hot) and moved the wake-up by corner. The switch is now closed from before PWRUP, so the held VOUT empties the capacitor and every wake-up starts from one state.
- **Slow DC sweep on the extracted core.** The extracted JPT_CORE holds about 1000 single-finger devices, and ngspice spends about 12 s expanding it in every run. tb_lin with 0.1 uA steps then fell back to gmin stepping at almost every point and took 4 to 5 minutes a corner. The sweep now steps 0.5 uA (17 points, about 25 s), which still resolves a bow near 8 uA.
- **Model bench stuck on the extracted core.** The core deck of tb_model ran its waking-core transient beside the open-loop core, whose 1 F and 1 GH DC loop made the transient crawl, and the bench timed out at tt and ss_hot. The transient now has a deck of its own.
- **Model settling 36 % off on the extracted front end.** With JPT_FB and JPT_VCM extracted, model_settle missed at ss_hot_lowrc (0.73 against 1.14 us) and ff_hot (1.13 against 0.99 us). The model gave VCM the same wake charge as VIN, 470 fC at ss_hot_lowrc, arriving with the VIN follower's timing. Fitted to the balanced core's own VCM, the charge that VCM takes is 366 fC and arrives earlier. The VIN input sees the first stage's output through the pair's gate-drain capacitance, and the VCM input does not. With the equal charge, the model's VCM peaked 3 to 4 mV high about 50 ns after PRECHG fell. Through the noise gain of about 6.4 that was worth several mV at VOUT, and it decided whether the overshoot grazed the 4 mV band. VCM now has its own charge, start and span, fitted to the balanced core's VCM (tb_model). The figures below replay the model on the transistor runs of tb_model at the five corners. Four other changes were tried first and did not close the gap:
  - a critically damped relaxation, added at VOUT instead of ahead of the second pole: 34.6 % at ss_hot_lowrc, 15.0 % at ff_hot;
  - the release charges measured 20 to 40 ns after each switch opens, which catches the second step on VCM, together with the OTA's systematic offset: 33.6 % and 16.2 %;
  - the balanced core's measured output used directly as the output stage's drive: 30.9 % and 19.4 %;
  - in the transistor deck, an ideal Rf and Cf in place of the extracted JPT_FB, which left the transistors' t_settle at ss_hot_lowrc unchanged (1.150 against 1.151 us), so the feedback network's spread capacitance was not the cause.

  With the VCM charge alone, the replay put the row at 0.4 to 7.9 % over the five corners.
- **Model bench timed out on a loaded machine.** Each deck of tb_model had a time limit of 8 minutes. In a CI run that shared the machine with other simulations, the VCM deck took longer at every corner and model_settle gave no value. The decks now run to the end, and only the bench's limit in the models configuration (20 minutes) stops a stuck run.
- **Mode bench near its time limit.** tb_amb runs its nine cases of a corner in one deck, with a limit of 20 minutes. In the clean-clone CI run of 96d3aa1 a corner took about 9 minutes, but in that of 2ebf9d5 the same decks took up to 18.7 minutes, and every bench ran at about half the speed (tb_wake 155 against 94 core-minutes). Why is not known; the one reading taken, during the next CI run, showed a load average of 13 on the 8 cores. The bench passed, but a run 7 % slower would have been stopped and failed the configuration. The limit, which only stops a stuck run, is now 40 minutes, as for tb_model.
- **Floating dummy poly.** The row-end dummies were left floating, which put 32 nodes with only a 1e15 Ohm path into the extracted netlist. Each dummy is now tied to its row's body through a poly contact to the tap strip.


## Ambient source (JPT_AMB)

Figures in this section come from the dev deck of the mode (JPT_TOP with JPT_AMB as a schematic and the sequencer's windows as sources) at the corners named, unless a note names tb_amb, which runs the whole IP with the blocks extracted.

- **Cascode bias offsets a tenth of what was meant.** Five res_high_po units carried 0.5 uA, which is 25 mV and not the 0.25 V we had reckoned, and the servo's folding nodes sat at 50 mV with the sinks in triode. The HOLD node then slewed at 0.3 V/us instead of 2 V/us. Each cascode gate now takes 2 uA through eight units (0.16 V) and the folding nodes sit at 0.14 V (tt).
- **Servo ringing at 8 uA.** With the pair degenerated to 14 uS and later 9 to 10 uS, the null at 8 uA rang with a period near 0.8 us and was still 36 mV off at the hold (tt). The loop crossed near the TIA's own poles, whose real part is about 4.6e6 1/s with the null path closed. The gm of the source varied by three between the floor and 8 uA, so the low end was slow once the high end was damped. A resistor floor and a low-threshold source with 59 kOhm brought that spread to 1.25, and the servo now runs at 12 uS.
- **A 10 pF capacitor in the null path.** It was meant to raise the TIA's feedback factor and move its poles out. It made a slow real pole at 1/(R Cf') near 0.64 us instead, and the null rang for 2 us. It was removed.
- **Preset not done within PRECHG.** The replica and the share capacitor needed longer than PRECHG's one count at ff_hot, so the source started the null from 3.7 uA in the dark and ended 4.1 mV off at the hold. The preset now lasts for FASTCHG (four counts), and the servo takes over when FASTCHG falls.
- **Regular source out of range.** With 16 regular pfet units and 29.5 kOhm the gate sat 0.28 V above AVSS at 10 uA and ss_cold, at the servo's lower limit, and the source and its degeneration made 1.32 pA/rtHz at ss_hot_lowrc with the TIA. Low-threshold units leave room for 59 kOhm, and an NMOS switch in the drain stops their leakage with the mode off.
- **Mirror floor noise.** A 1 uA floor from an NMOS mirror put 7.2 pA/rtHz at VIN at 10 kHz (tt), nearly all the flicker noise of the mirror chain from IBP_1U. A 236 kOhm resistor now sets the floor, and the noise row reads 0.90 pA/rtHz at tt and 1.07 at ss_hot_lowrc (`signoff sim ... tb_amb_noise`, extracted front end).
- **Share capacitor shorted in the drawing.** With three units the share capacitor's array had one row, and its top-plate strap fell on the same track as the bottom plate's, so SHARE was tied to AVSS. LVS caught it (signoff/jaspulsetia_amb.toml). Five units give the array two rows.
- **Held gate pulled by the servo output.** After the hold the servo output falls to AVSS while the LED settles, from 1.3 V in the dark and 0.6 V at 8 uA. Its spine ran beside HOLD's, and the coupling moved the held current enough to put the reading 3.2 mV low in the dark and 4.6 mV high at 8 uA (tb_amb at tt, extracted front end). HOLD's spine now runs beside the static VCP.
- **Servo gain against slew.** The servo's gain is about 370 (tt), so its offset at the hold grows with the distance of the gate voltage from the servo's balance point, to -1.4 mV in the dark (tt) and -2.9 mV at ff_hot (tb_amb, extracted front end). Folded branches of 1 uA and sinks of 3 uA raised the gain to 1100 and brought the dark residual to -0.4 to -1.1 mV, but a starved branch then slews the 4 pF at 0.75 V/us only, and at 8 uA the null was 60 mV short at the hold (ss_cold) and 33 mV (ss_hot). The branches went back to 3 uA. The hold row stays open.
- **Noise bench with no way to the held gate.** The noise bench first forced the gate through the hierarchical node XDUT.XAMB.HOLD, which exists in the schematic only, because the extracted block names its inner nets by position. The gate is now the block's port HOLD (AMB_HOLD in JPT_TOP), a test point that nothing outside drives. The bench's first way to the null, a .dc sweep of that node, needed gmin stepping at every point and ran for minutes. It now lets the servo null the 8 uA through a 1 TOhm link in one operating point and then holds that gate drive.
- **TIA loop margin while the ambient is sampled.** The null path's 98 kOhm beside Rf halves the feedback resistance with no capacitance beside it, so the zero of the feedback factor moves from about 0.5 to about 1 MHz, next to the loop's crossover near 1.4 MHz. No bench broke the loop in the mode, and the plan's review took the null path only to move the TIA's poles out. tb_loop_amb (row pm_amb, extracted front end, commit a0d9358) reads 41.24 deg at ss_hot_lowrc with 8 uA and 43.22 without, 51.44 deg at tt, against 50. A run with C_H at 2000 units, which freezes the servo at MHz, gives 51.3 deg at ss_hot_lowrc on the schematic, so about 8 deg go to the servo's integrating path at VIN and the rest to the null path's zero. Three changes were tried, and none landed:
  - a MIM capacitor of 10 units (2 pF) from the switch side of the null string to VOUT, drawn and extracted (DRC and LVS passed, amb_leak 0.0049 nA): pm_amb 55.82 deg at worst (ss_hot_lowrc), 63.85 at tt; but the servo senses VOUT - VIN across a network whose pole now has the time constant of the zero the TIA needs, its envelope slowed from about 0.36 to 0.6 us at ss_hot, and at 8 uA the null rang past zero. amb_hold went to 22.07 mV at ss_cold, 20.51 at ss_hot and 21.21 at ff_hot (from 1.72, 3.30 and 2.87), and amb_read to 35.49 mV at ss_cold (from 2.35); amb_ramp, met before, read 9.57 mV at ss_cold (tb_amb at each corner, extracted front end). 5, 13 and 15 units on the schematic gave 53.7, 60.9 and 61.4 deg at ss_hot_lowrc, and 5 units still left -7.5 mV at the hold at ss_hot with 8 uA;
  - 10 units with a zero in the servo, 6 or 8 res_high_po units in series with C_H and a PMOS that bypasses them after the hold (schematic, ss_hot, 8 uA): the hold read +13.3 and +19.6 mV and the reading +25 and +48 mV, because the slew current through the zero resistor and the servo's proportional gain near the TIA's crossover moved the gate;
  - the servo retuned around 4 to 10 units: degeneration of 3 or 4 units, a tail of 6 to 8 uA with the sinks raised, C_H of 6 to 8 pF, a preset replica of 4 or 5 uA (schematic, ss_hot, 8 uA). The reading errors ran from -26.1 to +5.1 mV; the best, 4 units with a 6 uA tail, read +2.49 mV at 50.9 deg on the schematic, about 48 deg once extracted, and 6 units with a 6 uA tail read +4.46 mV at 54.35 deg.

  No change kept the mode's rows within a tenth of their figures while bringing the margin to 50 deg extracted, so the circuit is unchanged and pm_amb stands in signoff/pending with its best figure. A capacitance beside the null path would need a servo whose sensed voltage does not pass through it; no such servo was tried.

## Model with the ambient source in the circuit

- **Model settling row at ff_hot.** Once JPT_AMB sat in the front end with the mode off, the transistors settled at 0.968 us at ff_hot instead of 0.993 us and the model's row read 10.76 % against 10 (CI run of 96d3aa1, extracted front end). With the block, VIN and VOUT come up lower during the precharge, and no model deck held it. Putting a mode-off JPT_AMB beside every waking core of the model decks, with its VIN capacitance in Cin but not in c_ota, gave 9.51 % at ff_hot and at most 4.17 % elsewhere (tb_model at each corner, one corner at a time). In the clean-clone CI run of that change (fc59538), the VCM deck with its two extra blocks grew to about 2.8 GB, and with every corner running at once the kernel killed it at ss_hot_lowrc for want of memory, so the run ended SIGNOFF FAIL. The change was taken back and the row stays open. It needs tb_model to run its decks one at a time, or a smaller VCM deck, before it can come back.
