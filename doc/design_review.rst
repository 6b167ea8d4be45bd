Design review
=============

The plan was read against the product specification before the first
netlist, by hand calculation from the kit's model files and Liberty, looking
for concrete failing cases. A second reading added three cases on the power-down
state, the READY check and the ADC switch. Each case below was fixed in the plan
or in the circuit, and the last column names the run that covers it in this
project. A run that does not exist yet says so and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sequencer on its own supply and in d_cosim draws nothing, while a
       free-running 8 MHz clock costs about 0.2 uA a flop at ff, 1.95 V, 100 C
       (about 2 uA for ten flops against 0.5 uA).
     - high
     - The sequencer is on AVDD, its clock is gated at the root by the kit's
       clock gate (enabled by PWRUP and not READY), and the current benches
       hold it as the kit's cell transistors. Budget 0.25 uA analog and 0.15 uA
       logic.
     - tb_pd and tb_idd with build/seq/jpt_seq_cells.sp, tb_pd at every
       corner including ff_hot.
   * - A configuration of kind models checks no drawn layout, so a layout fault
       would trip nothing.
     - high
     - The drawn core gets a configuration of kind analog (DRC, LVS, C-only
       extraction, one row on the core) and its layout key in the models
       configuration.
     - signoff/jaspulsetia_core.toml (DRC, LVS, C-only extraction, the OTA's
       rows) and the planted fault layout_stub_via, which LVS catches. Every
       row of signoff/jaspulsetia.toml simulates the extracted core.
   * - With Cf of 2.5 pF the phase margin falls to 52 to 54 deg at ss, 85 C,
       low passives and at ff, 85 C, low passives.
     - medium
     - Cf near 3 pF (15 MIM units). The corner ss_hot_lowrc is run in CI and
       fast with low passives is a crossing.
     - tb_loop at ss_hot_lowrc and ff_hot, and the crossings run
       (crossings/results.md), fast with low passives at 0 C and 85 C.
   * - Output headroom was budgeted at ss_cold, but res_high_po rises with
       temperature, so VOUT at 8 uA is highest at ss_hot (1.36 V) and at fast,
       high passives, 85 C, 1.7 V (1.37 V).
     - medium
     - The output stack stays saturated to 1.40 V at 1.7 V and 85 C.
     - tb_lin at every corner, and the fast, high passives, 85 C, 1.7 V
       crossing in crossings/results.md.
   * - Rf centred on -12% to +17.5% left 1.6% to the 80 kOhm limit, because the
       poly width spread at ss and ff was left out.
     - medium
     - Rf is centred on -16.4% to +18.5% (unit near 9.84 kOhm, Rf near
       98.4 kOhm). ff_hot carries high passives.
     - tb_ac at ff_hot and ss_cold, and the slow, low passives, 0 C crossing
       in crossings/results.md.
   * - A forward search for the first time within 4 mV reads about 0.5 us at
       every corner, because VOUT passes its final value while it slews to the
       rail.
     - medium
     - t_settle is the last exit from the 4 mV band searched back from the end,
       with final the mean of the last 1 us.
     - tb_wake, and the known-answer tests of the measurement in
       tests/test_measure.py.
   * - Long-L switches broke the one-size rule.
     - medium
     - Switches are unit devices.
     - tb_pd at ff_hot.
   * - FASTCHG falls 1.125 to 1.25 us after PWRUP, so VCM cannot be within
       1 mV by 1 us, and the VCM noise term was mis-added.
     - low
     - VCM within 1 mV by 1.75 us. VCM noise term 0.23 pA/rtHz, total near
       0.64 pA/rtHz. FAST_CYCLES is now 4 (FASTCHG falls 0.63 to 0.75 us
       after PWRUP), since the fast divider feeds VCM alone.
     - tb_wake prints vcm_settle_us. tb_noise.
   * - READY at 4.625 to 4.75 us caps the reading, so a 2 us settle alone does
       not give a 2 us reading.
     - low
     - The 2 us stretch is claimed only with a READY_CYCLES that brings READY
       within 2 us at every corner. READY_CYCLES is now 13.
     - Rows ready_2us, ready_2us_lit and ready_count (tb_wake t_ready_us,
       both clock phases).
   * - PWRUP_N looked like an active-low net.
     - none
     - Kept. The name says what high means, as the naming rule of the Analog
       Design lecture notes (Schematic rules) asks.
     - Naming.
   * - Light during sleep. With VOUT held at AVSS and 8 uA flowing, Rf pulls
       VIN to about -0.94 V at ss_hot, and the wake-up then needs about 5.5 us,
       after READY.
     - high
     - A unit NMOS switch driven by PWRUP_N holds VIN at AVSS while powered
       down.
     - Rows wake_lit and read_settled_lit: tb_wake with 4 uA and 8 uA flowing
       before PWRUP, at every corner.
   * - READY rises 4.625 to 4.75 us after PWRUP depending on the CLK phase, and
       a check of one instant at READY can pass an output that leaves the band
       later.
     - medium
     - tb_wake takes the CLK phase as a parameter (t_edge = 5 ns, earliest
       READY, and -1 ns, latest), and err_ready_mv is the largest error from
       READY to the end of the run.
     - Rows read_2us and read_settled_lit at both phases, and the
       both-orders test of the measurement.
   * - An ADC that closes its empty 2 pF sampling capacitor at READY pulls VOUT
       down by about 0.25 V, and the loop must settle again after READY.
     - medium
     - The ADC switch must close no later than PWRUP rises and opens to sample
       only after READY. The benches drive it in that sequence.
     - tb_wake, tb_idd.
   * - VIN precharge. While the precharge is on, VIN is pinned while the OTA
       sees VCM, so the OTA drives VOUT against a pinned input, and a tap
       shared with VCM drags VCM along.
     - medium
     - VIN has a divider of its own (PRE_MID) and a switch of two units, and
       is released by PRECHG, three counts before FASTCHG releases VCM. The
       pin is weak enough that the waking loop already drives most of the
       photocurrent into Rf.
     - tb_wake with light on before PWRUP (rows wake_lit and
       read_settled_lit), at every corner.
   * - The precharge switch at VIN adds leakage and noise at the most sensitive
       node.
     - low
     - The switch is off while awake and settled, so it adds only its junction
       (a few pA at ff_hot) and a few fF.
     - tb_noise and tb_pd at every corner.

Review of the first landing and of the 2 us wake-up
---------------------------------------------------

The landed front end was simulated again outside CI, and the plan for a
reading at 2 us was read by hand. The cases and their fixes follow, numbered as
in that review. Findings 18, 19, 22, 23 and 27, on the matching of the core,
the drawing of JPT_FB and JPT_VCM and the supply rejection, were closed with
the drawing of those blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - VOUT settled by 1.2 to 1.94 us, READY came at 4.63 to 4.75 us, so the
       channel burnt 87 uA for 2.7 us at every pulse.
     - high
     - READY_CYCLES = 13: READY rises 1.755 to 1.875 us after PWRUP, with the
       reading settled.
     - Rows ready_2us, ready_2us_lit, read_2us, read_settled_lit (tb_wake,
       1, 4 and 8 uA steps and 4 and 8 uA on before PWRUP, both clock phases,
       every corner, extracted core). Row energy_read (tb_wake energy_nj):
       0.387 nJ at tt with the early clock phase and 0.438 nJ with the late
       one, so the 0.4 nJ target stays in signoff/pending.
   * - 12
     - The VIN precharge shared FAST_MID with VCM, VCM was off by up to
       10.8 mV at the hand-over and VOUT started 0.03 to 0.6 V from its final
       value.
     - high
     - PRECHG (1 count) releases VIN from a divider of its own while VCM stays
       on the fast divider until FASTCHG (4 counts). A replica diode holds
       IBP_1U at its final voltage during PRECHG, so the OTA comes up 0.24
       (ff_hot) to 0.38 us (ss_cold) after PWRUP, just after the earliest
       release at the slow corners. FAST_CYCLES was chosen on tb_wake at every corner, see
       doc/vcm_fb.md.
     - tb_wake (vcm_settle_us, t_settle_us) and the rows above.
   * - 13
     - The benches ran only the earliest CLK phase.
     - medium
     - tb_wake parameter t_edge (5 ns after PWRUP and 1 ns before it). Every
       project wake row runs at both.
     - Rows above, ready_count.
   * - 14
     - FAST_CYCLES of 5 or 6 passed every row.
     - medium
     - tb_seq instantiates the shipped counts. Rows on the fall of PRECHG and
       FASTCHG and on READY, each a window around its count at both phases.
     - Rows prechg_count (0.25 to 0.378 us), fastchg_count (0.6 to 0.8 us),
       ready_count (1.7 to 1.9 us); tb_seq.
   * - 15, 28
     - A stopped CLK left FASTCHG high, 205 uA at tt.
     - medium
     - A res_high_po and MIM timeout (390 kOhm, 8 pF) ends PRECHG and FASTCHG
       1.2 to 2.3 us after PWRUP without the clock, and PWRUP low clears it.
       READY stays low.
     - tb_stopclk with CLK held low and high: rows stopclk_idd (at most
       160 uA), stopclk_ready and stopclk_timeout (at least 0.8 us), every
       corner.
   * - 16
     - The fast divider's string, OUT_SRC and BP_SRC floated asleep, and the
       divider's foot opened before its head.
     - low
     - Each divider is tied to AVSS through its head while off and opens
       switch, head and foot one gate apart. OUT_SRC and BP_SRC have PMOS
       clamps to AVDD in the core.
     - tb_pd prints the voltages of VIN, VOUT, VCM, FAST_TOP, FAST_MID,
       FAST_BOTTOM, PRE_MID, REPLICA, TIMER, OUT_SRC and BP_SRC; row idd_off.
   * - 17
     - tb_pd and tb_idd simulated the Yosys netlist, not the routed one.
     - low
     - make seq runs the flow and writes build/seq/jpt_seq_cells.sp from its
       routed database. tb_seq_reset runs the RTL and the routed gate-level
       netlist. flow/run.sh fails when any step or metric fails.
     - tb_pd, tb_idd, tb_seq_reset (row seq_reset).
   * - 18
     - Both load rows ran MNLD MNLO MNLO MNLD, so all four row ends were MNLD.
     - medium
     - Both rows hold four ABBA groups and then four BAAB groups, so each row
       ends once on each device and each device has 16 units in each row.
     - signoff/jaspulsetia_core.toml (SIGNOFF PASS, worst GBW 5.42 MHz at
       ss_hot on the extracted core); tb_offset prints vos_sys_mv beside the
       30-sample 3 sigma; doc/layout.md, matching.
   * - 19
     - The degeneration resistors alternated from one end, centroids 3 um
       apart, with no dummy.
     - medium
     - D O D O O, dummy, D O D D O, with a dummy at each end and Rz outside
       the group. Both centroids fall on the middle dummy.
     - signoff/jaspulsetia_core.toml (LVS: 40 devices); doc/layout.md.
   * - 20
     - The model's wake-up was calibrated on the run it was compared with.
     - medium
     - doc/model.md names the run behind every parameter, and tb_model
       compares the model with transistor cases it took nothing from.
     - tb_model (settle_err_pct, row model_settle, and the held-out figures).
   * - 21
     - The per-pulse SNR was that of the DC reading.
     - low
     - model/pulses.py reports the SNR of the cardiac component beside it.
     - doc/datasheet.md, pulsed operation.
   * - 22, 27
     - AVDD was ideal in every bench, and VCM = AVDD/4 copies supply ripple
       onto the photodiode.
     - medium, high
     - tb_psrr feeds AVDD through 10 Ohm. A filter inside the string
       (200 MIM units) gained 1.6 to 3.5 dB at 100 kHz and broke the
       wake-up, so the reference stays at AVDD/4 and the row guards the
       figure reached. The datasheet states the ripple for a 4 mV error.
     - Row psrr_100k (at least 11 dB, every corner); doc/vcm_fb.md, supply
       rejection; doc/psrr.png.
   * - 23
     - JPT_FB and JPT_VCM were schematics and the wiring between the blocks
       was estimated.
     - medium
     - Both are drawn and signed off in their own configurations, and both
       are simulated extracted in every row. layout/jpt_top_layout.py places
       the three blocks, writes the LEF and extracts the wiring between them
       into design/jpt_top_wires.sp.
     - signoff/jaspulsetia_fb.toml (row rf_1k), signoff/jaspulsetia_vcm.toml
       (row vcm_ratio), planted faults layout_fb_open_strap and
       layout_vcm_dummy_strap; doc/floorplan.md.
   * - 24
     - Stale and wrong statements in this file, doc/layout.md, the datasheet
       and the core's comments, lowercase nets in the d_cosim view.
     - low
     - Mended. The layout note's counts were measured again in the GDS.
     - Text.
   * - 25
     - A smaller Cf slows the recovery.
     - high
     - Cf kept at 15 units. A larger Cf (18 and 21 units) was tried on the
       new hand-over and made the wake-up slower (overdamped).
     - doc/failures.md.
   * - 26
     - 14 counts meet 2 us by the logic delay alone.
     - high
     - 13 counts.
     - Row ready_count.
   * - 29
     - CI time would pass 30 minutes with long wake runs.
     - medium
     - tb_wake runs 4 us (READY by 1.875 us), tb_idd 4 us.
     - .ci/run on a clean clone with an empty HOME took 12 min 46 s with the
       core alone drawn, and 18 min 11 s with all three blocks extracted and
       their own configurations (8 cores).

The supply trial of findings 22 and 27 found one more gap. The reading rows
judged VOUT alone against the mean of its last microsecond, and with VCM still
creeping up, VOUT held still while the difference that the ADC reads was 37 mV
off (ss_cold). Rows read_diff_2us and read_diff_lit now hold VOUT - VCM within
4 mV of its final value from READY on, for every case of read_2us and
read_settled_lit, at every corner.

With the whole front end extracted, the model's settling row first missed at
ss_hot_lowrc (36 %) and ff_hot (14 %). The model gave VCM the wake charge of
VIN. With the charge of VCM fitted to the balanced core's own VCM, the row is
met at every corner but ff_hot, where it has read 10.76 % against 10 %
since JPT_AMB joined the front end, and stands in signoff/pending (`signoff run
signoff/jaspulsetia.toml` in the clean-clone CI run of commit 2ebf9d5,
extracted front end; doc/model.md).

Review of revision 3
--------------------

Revision 3 adds the ambient-light mode. Its review found five failing cases in
the plan, numbered as in that review. Each was fixed in the block or the
sequence as below, and the last column names the run that shows it closed. The
figures of those runs are in doc/ambient.md.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - An NMOS sink at VIN adds to the photocurrent, so 8 uA of ambient at
       ff_hot cannot be cancelled and the LED asks for 1.82 V at VOUT.
     - high
     - JPT_AMB pushes its current into VIN from AVDD through 16 low-threshold
       PMOS units degenerated by 59 kOhm, with the hold capacitor to AVDD.
       The gate is tied to AVDD and an NMOS switch opens the drain while the
       mode is off.
     - Row amb_read at every corner (tb_amb, 8 uA), and row amb_leak of
       signoff/jaspulsetia_amb.toml at every corner.
   * - 31
     - A servo around the whole TIA cannot settle from 0.93 V to 1 mV in the
       window.
     - high
     - A null path of 98 kOhm beside Rf halves the feedback resistance while
       the servo runs, the servo senses VOUT - VIN, and the sequence gives
       the null 23 counts after the release, with READY at 37 counts.
     - Rows amb_ready and amb_ready_late (tb_amb, both clock phases) and
       amb_hold.
   * - 32
     - The servo starts from the off rail and its gain follows the ambient.
     - high
     - The hold node is preset during FASTCHG by charge sharing with 2 pF and
       a replica of the source at 2 uA. A 236 kOhm floor keeps about 1.9 uA in
       the source, so its gm_eff varies by 1.25 over the range and never falls
       to zero in the dark.
     - Rows amb_read and amb_hold at 0, 0.25 and 1 uA (tb_amb).
   * - 33
     - The sampling switch's charge swamps the hold budget.
     - high
     - A CMOS switch of two units with one-unit dummies on the hold side,
       59 kOhm of degeneration and 4 pF of C_H. The step of VOUT across the
       fall of AMB_SAMPLE is printed for every level.
     - Figures amb_step_*_mv and row amb_hold (tb_amb).
   * - 34
     - Flicker of mains-lit ambient moves the reading by about 7.5 nA between
       the sample and READY, coherently.
     - medium
     - Flicker, the ramp, the hold step and the residual share the 4 mV of a
       reading. The ramp row runs 5 nA/us from 4 uA.
     - Row amb_ramp (tb_amb), and the played record with 100 and 120 Hz
       flicker in the datasheet's pulsed operation (model figures at tt).
   * - 35
     - Sampling ambient, the null path halves Rf without capacitance: 41 deg
       at ss_hot_lowrc.
     - high
     - Open; three fixes traded the hold for margin (failure notes).
     - Row pm_amb (tb_loop_amb), pending.
