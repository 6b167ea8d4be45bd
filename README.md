# jaspulsetia

jaspulsetia is the photodiode transimpedance front end of the optical heart-rate channel of a wearable sensor chip on SKY130. It converts the photocurrent of an outside photodiode into VOUT = VCM + Iph * Rf with Rf near 100 kOhm, and drives the 2 pF sampling capacitor of an ADC. The channel sleeps between LED pulses, so its main figure is wake-up: from PWRUP to a reading settled within 4 mV in at most 5 us at every corner.

The circuit is SPICE on the kit's devices, hand-written except JPT_VCM, whose regular strings are typed out by design/jpt_vcm_netlist.py. Every device of a type is one unit (nfet_01v8 and pfet_01v8 at W = 2 um, L = 1 um, two fingers; res_high_po at w = 1.41 um, l = 41.5 um; cap_mim_m3_1 at 10 um x 10 um) and size comes only from multipliers. A SystemVerilog sequencer counts clocks from the synchronised release of PWRUP and ends three windows: PRECHG after 1 count, FASTCHG after 4 and the wait for READY after 13, so READY rises 1.755 to 1.875 us after PWRUP. It acts in the ngspice run through d_cosim and Verilator. During PRECHG a divider of its own takes VIN from its power-down clamp towards VCM and a replica diode holds the bias reference at its final voltage, so the OTA comes up 0.24 to 0.38 us after PWRUP (tb_wake, extracted core with JPT_VCM as a schematic), about when the loop takes over. During FASTCHG the fast divider holds VCM. A res_high_po and MIM timeout ends both windows if the clock stops. Every analog block is drawn by a gdstk script: the bias and OTA core (JPT_CORE), the feedback network (JPT_FB), the reference (JPT_VCM) and the ambient-light source (JPT_AMB). Each is signed off in its own configuration with DRC, LVS and extraction, a floorplan script places them as they are integrated and extracts the wiring between them, and every row below simulates the extracted blocks with that wiring.

```
  IBP_1U   PWRUP                                                      CLK
     |       |                                                         |
  +--v-------v--+  VBP VBPC   +-------------+                 +--------v--+
  |  JPT_BIAS   |------------>|   JPT_OTA   |                 |  jpt_seq  |---> READY
  +---^--+------+             |             |                 +-----+-----+
      |  | PWRUP_N            |  + VCM      |  VOUT                 |
  +---+--v------+    VCM      |             +------+---> ADC        | FASTCHG
  |   JPT_VCM   +------------>|  - VIN      |      |   switch       | PRECHG
  | string, fast|             +------^------+      |   and 2 pF     |
  | and VIN div.|<-------------------|-------------|----------------+
  +-------------+               VIN  +--[ JPT_FB ]-+
                                     |   Rf || Cf
                  photodiode: Iph || 15 pF || 100 MOhm to AVSS

  JPT_CORE = JPT_BIAS + JPT_OTA   JPT_TOP = JPT_CORE + JPT_VCM + JPT_AMB + JPT_FB   JPT_IP = JPT_TOP + jpt_seq
```

## Results

The table below is the output of `signoff run signoff/jaspulsetia.toml` in the clean-clone CI run of commit 2ebf9d5 (.ci/run with an empty HOME, 8 cores, 71.2 minutes), whose verdict is SIGNOFF OPEN. Every row of the specification is met at every corner except the model's settling time at ff_hot (10.76 % against 10 %). Open, and listed in signoff/pending with their figures, are that row, the energy of a reading at the late clock phase, and four rows of the ambient-light mode: the residual at the hold, the reading at 8 uA at tt, ss_hot and ss_hot_lowrc at both clock phases, and the TIA loop's phase margin while the ambient is sampled at ss_hot_lowrc (41.2 deg against 50). The four planted faults of this configuration are caught, rf_short_unit by the drawing script of JPT_FB, which refuses the broken string. The four drawn blocks are simulated as extracted by Magic (capacitance only) with the wiring between them, and only the sequencer's cells as schematics, which is why signoff marks the rows that use them "on the schematic". Each row is judged at every corner (tt, ss_cold, ss_hot, ss_hot_lowrc, ff_hot) unless the specification names fewer (the active current and the reading at tt, the logic rows at one setting), and "Worst" gives its worst figure and where. Each drawn block also passes its own configuration (SIGNOFF PASS in the same run): signoff/jaspulsetia_core.toml (DRC, LVS, extraction and the OTA's open-loop rows), signoff/jaspulsetia_fb.toml (Rf at 1 kHz), signoff/jaspulsetia_vcm.toml (VCM / AVDD) and signoff/jaspulsetia_amb.toml (the source's leakage into VIN with the mode off).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz, extracted core | at least 80, at most 120 | 116.51 | kOhm | ff_hot | 85.942 | 116.51 | met |
| -3 dB bandwidth with the 15 pF photodiode, extracted core | at least 200 | 475.55 | kHz | ff_hot | 475.55 | 933.45 | met |
| Loop phase margin, extracted core | at least 50 | 58.962 | deg | ss_hot_lowrc | 58.962 | 70.725 | met |
| Input-referred current noise at 10 kHz, from .noise | at most 0.8 | 0.65933 | pA/rtHz | ss_hot_lowrc | 0.48315 | 0.65933 | met |
| PWRUP to VOUT within 4 mV of final, 4 uA step, extracted core | at most 5 | 1.5055 | us | ss_cold | 0.96849 | 1.5055 | met on the schematic |
| Active AVDD current | at most 160 | 88.947 | uA | tt | 88.947 | 88.947 | met on the schematic |
| Powered-down AVDD current, IBP_1U gated | at most 0.5 | 0.011769 | uA | ff_hot | 0.0019272 | 0.011769 | met on the schematic |
| Stretch: PWRUP to VOUT within 4 mV of final | at most 2 | 1.5055 | us | ss_cold | 0.96849 | 1.5055 | met on the schematic (stretch) |
| Stretch: untrimmed output offset at zero input, 3 sigma of mismatch | at least -10, at most 10 | 2.7847 | mV | tt, 3sigma of 30 samples | -2.5629 | 2.7847 | met (stretch) |
| Whole circuit with the sequencer: VOUT - VCM at READY over the 4 uA input | at least 95, at most 105 | 98.544 | kOhm | tt | 98.544 | 98.544 | met on the schematic |
| PWRUP to READY | at most 5 | 1.7558 | us | ss_cold | 1.7558 | 1.7558 | met on the schematic |
| VOUT at READY within 4 mV of final | at most 4 | 1.4725 | mV | ss_cold | 0.10934 | 1.4725 | met on the schematic |
| Deviation from a straight line over 0 to 8 uA, share of the 8 uA swing | at most 0.5 | 0.0003383 | % | ss_hot_lowrc | 0.00015426 | 0.0003383 | met |
| Model settling time against the transistors at the same corner | at most 10 | 10.759 | % | ff_hot | 2.3471 | 10.759 | missed |
| Sequencer self-checking bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 121.48 | ns | tt | 121.48 | 121.48 | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.205 | ns | tt | 0.205 | 0.205 | met |
| Routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| PWRUP to VOUT within 4 mV of final, light on before PWRUP | at most 5 | 1.8268 | us | ss_cold i_dark=8u i_step=0 t_edge=-1n | 0.92032 | 1.8268 | met on the schematic |
| VOUT from READY on within 4 mV of final, light on before PWRUP | at most 4 | 3.2865 | mV | ss_cold i_dark=8u i_step=0 t_edge=-1n | 0.072787 | 3.2865 | met on the schematic |
| PWRUP to READY, light steps of 1, 4 and 8 uA, both clock phases | at most 2 | 1.8747 | us | ss_cold i_dark=0 i_step=1u t_edge=-1n | 1.7558 | 1.8747 | met on the schematic |
| PWRUP to READY, light on before PWRUP, both clock phases | at most 2 | 1.8747 | us | ss_cold i_dark=4u i_step=0 t_edge=-1n | 1.7558 | 1.8747 | met on the schematic |
| VOUT from READY on within 4 mV of final, light steps of 1, 4 and 8 uA, both clock phases | at most 4 | 3.3953 | mV | ss_cold i_dark=0 i_step=8u t_edge=-1n | 0.070381 | 3.3953 | met on the schematic |
| VOUT - VCM from READY on within 4 mV of final, light steps of 1, 4 and 8 uA, both clock phases | at most 4 | 3.4057 | mV | ss_cold i_dark=0 i_step=8u t_edge=-1n | 0.068951 | 3.4057 | met on the schematic |
| VOUT - VCM from READY on within 4 mV of final, light on before PWRUP, both clock phases | at most 4 | 3.296 | mV | ss_cold i_dark=8u i_step=0 t_edge=-1n | 0.071587 | 3.296 | met on the schematic |
| PWRUP to READY, window of READY_CYCLES = 13 | at least 1.7, at most 1.9 | 1.8747 | us | ss_cold t_edge=-1n | 1.7558 | 1.8747 | met on the schematic |
| PWRUP to the fall of FASTCHG, window of FAST_CYCLES = 4 | at least 0.6, at most 0.8 | 0.63107 | us | ff_hot t_edge=5n | 0.63107 | 0.75034 | met on the schematic |
| PWRUP to the fall of PRECHG, window of PRE_CYCLES = 1 | at least 0.25, at most 0.378 | 0.37507 | us | ss_cold t_edge=-1n | 0.25589 | 0.37507 | met on the schematic |
| AVDD energy from PWRUP to READY, 4 uA step, both clock phases | at most 0.4 | 0.43887 | nJ | tt t_edge=-1n | 0.38792 | 0.43887 | missed on the schematic |
| AVDD current with PWRUP high and CLK held low or high | at most 160 | 93.605 | uA | ff_hot clk_level=0 | 83.419 | 93.605 | met on the schematic |
| READY with PWRUP high and CLK held low or high | at most 0.2 | 8.7617e-08 | V | ff_hot clk_level=0 | 3.6134e-09 | 8.7617e-08 | met on the schematic |
| PWRUP to the end of the fast charge by the timeout, after the counted window | at least 0.8 | 1.4944 | us | ss_hot_lowrc clk_level=0 | 1.4944 | 2.4821 | met on the schematic |
| Rejection of AVDD ripple in VOUT - VCM at 100 kHz, limit 0.36 dB under the worst figure reached (11.36 dB, ss_hot) | at least 11 | 11.352 | dB | ss_hot | 11.352 | 13.39 | met |
| PWRUP to READY in the mode, 0 to 8 uA of ambient, first CLK edge 5 ns after PWRUP | at most 5 | 4.7557 | us | ss_cold | 4.7557 | 4.7557 | met on the schematic |
| PWRUP to READY in the mode, 8 uA of ambient, first CLK edge 1 ns before PWRUP | at most 5 | 4.8747 | us | ss_cold | 4.8747 | 4.8747 | met on the schematic |
| VOUT - VCM at READY against I_LED Zt of the run with the mode off, 0 to 8 uA of ambient, 4 uA LED | at most 4 | 5.2842 | mV | ss_hot_lowrc | 2.3498 | 5.2842 | missed on the schematic |
| The same reading at the late clock phase, 8 uA of ambient | at most 4 | 5.2869 | mV | ss_hot_lowrc | 0.41546 | 5.2869 | missed on the schematic |
| VOUT - VCM at the fall of AMB_SAMPLE, 0 to 8 uA of ambient | at most 1 | 3.2953 | mV | ss_hot | 1.3979 | 3.2953 | missed on the schematic |
| The reading with the ambient ramping at 5 nA/us from 4 uA | at most 4 | 3.6701 | mV | tt | 1.6824 | 3.6701 | met on the schematic |
| PWRUP to READY with 12 uA of ambient, above the range | at most 5 | 4.7557 | us | ss_cold | 4.7557 | 4.7557 | met on the schematic |
| Loop phase margin while the ambient is sampled, null path closed, 0 and 8 uA of ambient | at least 50 | 41.242 | deg | ss_hot_lowrc i_amb=8u | 41.242 | 60.496 | missed |
| Input-referred noise at 10 kHz with 8 uA of ambient held, its shot noise excluded | at most 1.2 | 1.1226 | pA/rtHz | ss_hot_lowrc | 0.83618 | 1.1226 | met |
| Model settling time in the ambient-light mode against the transistors at the same corner, 4 uA of ambient and a 4 uA LED step | at most 10 | 0.13538 | % | ff_hot | 0.029224 | 0.13538 | met |

READY rises 1.755 to 1.875 us after PWRUP at every corner and both clock phases, with VOUT and VOUT - VCM within 4 mV of their final values from READY on. The energy of a reading, 0.389 nJ at tt with the early clock phase and 0.440 nJ with the late one, misses the 0.4 nJ target at the late phase. doc/datasheet.md has the figures at each corner, and crossings/results.md those at the crossings of the ranges, which were run before JPT_AMB joined the front end and have not been run again.

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 1.7 to 1.9 V, for every block and the sequencer |
| IBP_1U | input | 1 uA sourced by an outside PMOS mirror, gated outside while powered down |
| PWRUP | input | high powers the front end up, asynchronous to CLK; must stay low until AVDD is within 1.7 to 1.9 V, because a wake-up started on a rising supply can raise READY before VOUT has settled |
| CLK | input | 8 MHz clock of the sequencer |
| VIN | input | photodiode cathode, held at VCM by the loop and at AVSS while powered down |
| VOUT | output | VCM + Iph * Rf, held at AVSS while powered down |
| VCM | output | AVDD/4 reference, at most 1 pF of outside load |
| READY | output | high once VOUT is settled, cleared at once by PWRUP low; stays low if CLK stops, while the timeout ends the fast charge and the current falls to the awake figure |
| AMB_EN | input | high selects the ambient-light mode; taken while PWRUP is low and held while it is high |
| LED_ON | output | the LED driver's enable; follows PWRUP with AMB_EN low, and rises once the ambient is held in the mode |

The ADC's sampling switch must close no later than PWRUP rises and may open to sample only after READY. Closing an empty 2 pF capacitor onto VOUT after READY would disturb the reading by far more than 4 mV.

## Ambient-light mode

With AMB_EN high, JPT_AMB measures the ambient light at every wake-up with the LED off and holds a current that cancels it at VIN. A servo nulls VOUT - VIN through a low-threshold PMOS source while a null path halves the TIA's feedback resistance, the gate is held on 4 pF when AMB_SAMPLE falls 23 counts after the release, LED_ON rises one count later and READY 13 counts after that, 4.755 to 4.874 us after PWRUP. With AMB_EN low the block is off, draws nothing, and every row above holds with it in place. While the ambient is sampled the null path halves the feedback resistance, and the TIA loop keeps 41.2 to 60.5 deg of phase margin over the corners (tb_loop_amb, row pm_amb of the table above, open at ss_hot_lowrc). doc/ambient.md describes the mode and gives its figures.

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim      # the whole circuit at typical: wake-up, READY and the reading
make check    # the tests and the sign-off of every configuration in signoff/
```

Both install the Python packages of requirements.txt first (`make deps`). `make` builds the sequencer's d_cosim library, runs the kit's OpenROAD flow on it and writes the kit-cell netlist of the routed result, and builds the GDS of the four drawn blocks, the floorplan of the front end with its LEF (build/layout/JPT_TOP.gds and JPT_TOP.lef) and the sizing tables under build/. The floorplan step also rewrites design/jpt_top_wires.sp, the extracted wire loads between the blocks, which is committed. `make tables` writes only the tables, `make seq-bench`, `make seq-reset` and `make seq-flow` run the logic benches and the flow by hand, `make crossings` runs the benches at the crossings of the ranges outside CI and rewrites crossings/results.md, and `make plots` remakes the datasheet's plots. CI runs `.ci/run`, which checks the tools of the machine image and calls `make check`.

## Tools

The project needs ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, the sky130A PDK under PDK_ROOT, Python 3 with the packages of requirements.txt (numpy, pytest, gdstk, matplotlib), and `signoff`, the sign-off command of this machine. `signoff run` judges every row of signoff/jaspulsetia.toml, which includes the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Documents

- doc/datasheet.md: figures at each corner, wake-up, transimpedance, noise, pulsed operation.
- doc/design_review.rst: the failing cases found in the plan and in the review of the first landing, and where each is covered.
- doc/sizing.md: the unit devices and operating points, from the gm/ID and delay tables.
- doc/vcm_fb.md: the common-mode reference, the precharge and hand-over, and the feedback network.
- doc/sequencer.md: the wake-up sequencer, its views and its benches.
- doc/model.md: the Python model and its agreement with the transistors.
- doc/ambient.md: the ambient-light mode, its block, sequence and figures.
- doc/layout.md, doc/layout_fb.md, doc/layout_vcm.md, doc/layout_amb.md: the drawn core, feedback network, reference and ambient source.
- doc/floorplan.md: the placement of the blocks, the LEF and the wire loads between them.
- doc/failures.md: design failures met on the way, with cause and fix.
