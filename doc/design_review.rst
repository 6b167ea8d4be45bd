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
     - Not built yet: the core is still a schematic (pending).
   * - With Cf of 2.5 pF the phase margin falls to 52 to 54 deg at ss, 85 C,
       low passives and at ff, 85 C, low passives.
     - medium
     - Cf near 3 pF (15 MIM units). The corner ss_hot_lowrc is run in CI and
       fast with low passives is a crossing.
     - tb_loop at ss_hot_lowrc and ff_hot. The crossings run is not done yet.
   * - Output headroom was budgeted at ss_cold, but res_high_po rises with
       temperature, so VOUT at 8 uA is highest at ss_hot (1.36 V) and at fast,
       high passives, 85 C, 1.7 V (1.37 V).
     - medium
     - The output stack stays saturated to 1.40 V at 1.7 V and 85 C.
     - tb_lin at ss_hot (and every corner). The 1.7 V fast crossing is not run
       yet.
   * - Rf centred on -12% to +17.5% left 1.6% to the 80 kOhm limit, because the
       poly width spread at ss and ff was left out.
     - medium
     - Rf is centred on -16.4% to +18.5% (unit near 9.84 kOhm, Rf near
       98.4 kOhm). ff_hot carries high passives.
     - tb_ac at ff_hot and ss_cold. Slow, low passives, 0 C is a crossing, not
       run yet.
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
       0.64 pA/rtHz. FAST_CYCLES later went from 8 to 5 (FASTCHG falls 0.75
       to 0.875 us after PWRUP), since VCM settles to 1 mV within 0.6 us at
       every corner and the earlier release shortens the wake-up.
     - tb_wake prints vcm_settle_us. tb_noise.
   * - READY at 4.625 to 4.75 us caps the reading, so a 2 us settle alone does
       not give a 2 us reading.
     - low
     - The 2 us stretch is claimed only with a READY_CYCLES that brings READY
       within 2 us at every corner.
     - tb_wake (t_ready_us).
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
     - The benches place a CLK edge 5 ns after PWRUP (earliest READY), and
       err_ready_mv is the largest error from READY to the end of the run.
     - tb_wake (err_ready_mv), and the both-orders test of the measurement.
   * - An ADC that closes its empty 2 pF sampling capacitor at READY pulls VOUT
       down by about 0.25 V, and the loop must settle again after READY.
     - medium
     - The ADC switch must close no later than PWRUP rises and opens to sample
       only after READY. The benches drive it in that sequence.
     - tb_wake, tb_idd.
   * - VIN precharge. While FASTCHG is high, VIN is pinned to the fast divider
       while the OTA sees VCM, so the OTA drives VOUT against a pinned input.
       With 8 uA of light the divider's tap sags by about 20 mV and VCM with
       it, which leaves VOUT off by Rf/Ron times the difference at the release.
     - medium
     - The pin is one unit NMOS (about 3.5 kOhm) on the fast divider's own tap,
       so VIN and VCM sag together. The loop removes the rest after FASTCHG
       falls, and VCM recovers with the string's time constant. Worst wake-up
       with light on before PWRUP fell from 3.8 us to 2.2 us at ss_hot
       (extracted core).
     - tb_wake with light on before PWRUP (rows wake_lit and
       read_settled_lit), at every corner.
   * - The precharge switch at VIN adds leakage and noise at the most sensitive
       node.
     - low
     - The switch is off while awake and settled, so it adds only its junction
       (a few pA at ff_hot) and about 1 fF.
     - tb_noise and tb_pd at every corner.
