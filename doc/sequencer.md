# Wake-up sequencer

jpt_seq counts clocks from the release of PWRUP. It holds PRECHG high for the VIN precharge, FASTCHG high for the fast charge of the VCM decoupling capacitor, and raises READY once VOUT has had time to settle. In the ambient-light mode it also holds AMB_SAMPLE high while the ambient is nulled and raises LED_ON only after the hold. It is synthesisable SystemVerilog (rtl/jpt_seq.sv) placed on AVDD and AVSS, with no separate digital supply.

## Ports

| Port | Direction | Description |
|---|---|---|
| PWRUP | input | High powers the front end up. Asynchronous to CLK, and low clears every flop. Must stay low until AVDD is within 1.7 to 1.9 V, because a wake-up started on a rising supply can raise READY before VOUT has settled |
| CLK | input | 8 MHz clock, free-running |
| AMB_EN | input | High selects the ambient-light mode for the next wake-up. Read while PWRUP is low and ignored while it is high |
| READY | output | High from READY_CYCLES clocks after the release (AMB_CYCLES + 1 + LED_CYCLES in the mode) until PWRUP falls |
| FASTCHG | output | High from PWRUP rising until FAST_CYCLES clocks after the release |
| PRECHG | output | High from PWRUP rising until PRE_CYCLES clocks after the release |
| AMB_SAMPLE | output | In the mode, high from PWRUP rising until AMB_CYCLES clocks after the release. Low without the mode |
| LED_ON | output | Follows PWRUP without the mode. In the mode, high from AMB_CYCLES + 1 clocks after the release until PWRUP falls |
| AMB_MODE | output | PWRUP and the mode, the power-up of the ambient block |

## Operation

PWRUP low clears the synchroniser, the counter and the five flags asynchronously. When PWRUP rises, PRECHG and FASTCHG follow at once through gates (PWRUP and not pre_done, PWRUP and not fast_done), so the precharge and fast-charge switches close without waiting for a clock. The release then passes a two-flop synchroniser, and the counter starts on the clock after it. PRECHG falls when the counter reaches PRE_CYCLES, FASTCHG when it reaches FAST_CYCLES, and READY rises when it reaches READY_CYCLES. Without the ambient-light mode, LED_ON follows PWRUP through one gate. PWRUP low clears every output within a few gate delays.

The first counted edge is the first CLK rise after PWRUP, whatever its phase. Edge 2 releases the counter. PRECHG falls on edge 2 + PRE_CYCLES, FASTCHG on edge 2 + FAST_CYCLES and READY rises on edge 2 + READY_CYCLES. In the benches edge 1 comes 5 ns to one clock period after PWRUP, which gives these windows at 8 MHz:

| Parameter | Value | Event | Edge | Time after PWRUP |
|---|---|---|---|---|
| PRE_CYCLES | 1 | PRECHG falls | 3 | 0.255 to 0.375 us |
| FAST_CYCLES | 4 | FASTCHG falls | 6 | 0.630 to 0.750 us |
| READY_CYCLES | 13 | READY rises | 15 | 1.755 to 1.875 us |

READY at 13 counts leaves 125 ns of the 2 us wake-up target for the logic and buffer delays at the late clock phase. A 14th count would put READY at up to 2.000 us with no margin.

## Ambient-light mode

A latch holds the mode. It is transparent while PWRUP is low and closes when PWRUP rises, so the mode of a wake-up is the level of AMB_EN at the rise of PWRUP. AMB_EN should be static while PWRUP is high, but a change then has no effect until the next wake-up. The latch output reaches the outputs only through gates with PWRUP, so while PWRUP is low AMB_EN can toggle freely.

In the mode, AMB_MODE and AMB_SAMPLE rise with PWRUP through gates and LED_ON stays low. PRECHG and FASTCHG keep their windows. AMB_SAMPLE falls when the counter reaches AMB_CYCLES, which holds the ambient null, LED_ON rises one count later, and READY rises LED_CYCLES counts after LED_ON. With the same edge numbering, the windows at 8 MHz are:

| Parameter | Value | Event | Edge | Time after PWRUP |
|---|---|---|---|---|
| AMB_CYCLES | 23 | AMB_SAMPLE falls | 25 | 3.006 to 3.125 us |
| | | LED_ON rises | 26 | 3.131 to 3.250 us |
| LED_CYCLES | 13 | READY rises | 39 | 4.756 to 4.875 us |

The counts give the null the time it needs at every corner and the LED step its 13 counts, and tb_amb reads READY at 4.756 and 4.875 us at every corner (doc/ambient.md). The standalone runs in Results were made with the first counts, 16 and 10, before the analog block set them.

The parameter defaults in rtl/jpt_seq.sv are the shipped counts, and model/jpt_model.py reads them from there. Elaboration stops unless 1 <= PRE_CYCLES <= FAST_CYCLES <= READY_CYCLES, FAST_CYCLES <= AMB_CYCLES and LED_CYCLES >= 1. The counter covers the longer of the two sequences, $clog2(max(READY_CYCLES, AMB_CYCLES + 1 + LED_CYCLES) + 1) bits, 5 bits for the shipped counts. Without the mode the counter stops at READY_CYCLES as before, so the two extra flags (the ends of the sample and of the LED wait) never set with the shipped counts.

## Clock gating

No flop toggles while PWRUP is low or after READY, because the counter clock is gated at the root. Two cells do this:

- sky130_fd_sc_hd__or2b_1 holds its output high while PWRUP is low, so the free-running CLK stops at this cell.
- sky130_fd_sc_hd__dlclkp_1 gates that clock with PWRUP and not READY.

The or2b is needed because the dlclkp contains two clock inverters that switch with every CLK edge, whatever its enable. Without the or2b, the sequencer drew 0.174 uA from AVDD at ff_hot while powered down, against 0.15 uA in the budget. The hold level is high rather than low so that PWRUP never makes a rising edge on the gated clock. When PWRUP rises during a high phase of CLK, the latch in the dlclkp stays closed and the first edge comes after the next low phase.

Both cells are instantiated by name under `ifdef SYNTHESIS`, so synthesis cannot replace them with cells whose inputs see CLK through an inverter. Simulation uses a behavioural model of the same gate (an OR, a latch transparent while the clock is low and an AND).

The gate may pass one edge at the instant PWRUP falls while CLK is low. That edge arrives with the asynchronous clear and has no effect. At the release, only the first synchroniser flop has a changing input, so a runt edge can do no more than make that flop metastable.

The latch in the dlclkp has no reset, and the held clock keeps it closed while PWRUP is low, so after power-on it holds 0 or 1 until the first low phase of CLK with PWRUP high. Either value is safe. While PWRUP is low the latch cannot change, so the gated clock stays at that value and makes no edge when the flops leave reset. The kit's Verilog models show this state as unknown, and a flop whose reset is released under an unknown clock goes unknown, so the reset test loads each value into the latch before its first wake-up (see Verification).

## Views

Two SPICE views define `.subckt JPT_SEQ AVDD AVSS PWRUP CLK AMB_EN READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE`, and a deck selects one by the file it includes. Both use kit cells, so the deck must also include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.

- design/jpt_seq_cosim.sp runs the RTL in ngspice through d_cosim and Verilator. An adc_bridge senses PWRUP, CLK and AMB_EN at 0.9 V, and the d_cosim model drives a dac_bridge. Six sky130_fd_sc_hd__buf_2 cells on AVDD give the outputs their real levels and edges. The bridge delays are 50 ps in, 300 ps in the model and 200 ps edges out. The model path is written as $ROOT/build/seq/jpt_seq_cosim.so, and $ROOT must be replaced by the repository root before the deck runs.
- build/seq/jpt_seq_cells.sp holds the routed netlist of the build's own flow run as kit-cell transistors, with VPWR and VPB on AVDD and VGND and VNB on AVSS. It is the view for supply-current benches, because d_cosim draws no current.

The wrapper rtl/jpt_seq_cosim.v gives d_cosim one input vector {PWRUP, CLK, AMB_EN} and one output vector {READY, FASTCHG, PRECHG, AMB_SAMPLE, LED_ON, AMB_MODE}, since vlnggen reorders separate ports.

JPT_IP brings out AMB_EN and LED_ON. AMB_SAMPLE and AMB_MODE stay inner nets with 20 fF of wire each, like FASTCHG and PRECHG, until the ambient block is connected. Every deck of the whole circuit ties AMB_EN to 0 V.

The cell view is the netlist that the flow timed and routed, so it contains the flow's additions. In the run of `make seq` these are a clkdlybuf4s15_1 on PWRUP, on AMB_EN and on each output (placed by the flow's port buffering), a buf_2 after the one on PWRUP, a clock tree of three clkbuf_8 and one clkinv_1 load on the gated clock, and 30 tap cells. The mode latch is a dlxtn_1 with PWRUP on its gate. Tap cells stay in the view as the kit's empty subcircuits. Fill cells contain no devices and write_cdl leaves them out.

## Build

rtl/seq.mk is included from the top Makefile and is run from the repository root.

| Target | Output | Tool |
|---|---|---|
| build/seq/jpt_seq_cosim.so | d_cosim library | ngspice vlnggen, Verilator |
| build/seq/flow | routed sequencer, 6_final.odb and 6_final.v | flow/run.sh, stock OpenROAD flow |
| build/seq/jpt_seq_routed.v | gate-level netlist for the reset test | copy of 6_final.v |
| build/seq/jpt_seq_cells.sp | kit-cell SPICE view | OpenROAD write_cdl on 6_final.odb (rtl/jpt_seq_cells.tcl) |
| seq | all of the above | |
| seq-bench, seq-reset | logic benches | |
| seq-flow | a second flow run in build/seq/flow_check, which the views never read | |

The flow synthesises jpt_seq itself, with the platform's list of cells not to use (lpflow and probe cells among them). rtl/jpt_seq_cells.tcl renames the flow's supply nets VDD and VSS to AVDD and AVSS. It also renames nets and instances whose names are not safe in ngspice (count[0] becomes count_0, and `$` becomes an underscore), and stops if two names collide. write_cdl sorts the ports by name and wraps a long subcircuit line, so the script reads the continuation lines into it, checks that the routed ports are exactly those of the view, and writes the line again in the view's order.

A clean `make seq` takes about 65 s, of which the flow takes 58 s.

## Verification

- benches/tb_seq is a Verilator testbench. Its first instance has no parameter override, so it runs the shipped counts, and the reference model takes the counts from each instance's parameters. Two more instances run PRE/FAST/READY/AMB/LED counts of 2/2/5/2/1 (PRECHG, FASTCHG and AMB_SAMPLE together, and READY sooner in the mode than without it) and 3/6/6/9/1 (FASTCHG and READY together, one count of LED wait). The reference model takes the mode as the level of AMB_EN at the rise of PWRUP. The bench drives 800 PWRUP pulses of random length and phase and toggles AMB_EN at random times in between, while awake and asleep, and in one of four PWRUP edges 2 ps to 2 ns before or after the edge. It compares all six outputs at every falling CLK edge and 1 ps after every PWRUP or AMB_EN edge, and counts any gated-clock edge while powered down or after READY. It stops with an error unless, for each mode of the shipped instance, wake-ups came in both CLK phases, PWRUP fell in every window (precharge, fast charge, the count to READY or the sample, the clock between AMB_SAMPLE and LED_ON, the wait for READY after LED_ON, and after READY) and AMB_EN changed in both CLK levels of every clock period up to READY.
- benches/tb_seq_reset is an Icarus test. PWRUP and AMB_EN start unknown and go low, and after four clocks the outputs are sampled every nanosecond and on every change through seven wake-ups. Without the mode there is one in each CLK phase that reaches READY, one that ends during the count and one that ends in the precharge window. With the mode there is one in each CLK phase that reaches READY, the second with AMB_EN dropped while awake, and one that ends in the wait for READY. It runs on the RTL and on build/seq/jpt_seq_routed.v with the kit's functional cell models (FUNCTIONAL, with a UNIT_DELAY of 1 ns on each flop and none on the other cells), the routed netlist twice, with the clock-gate latch loaded with 0 and with 1 through its own pins while PWRUP is low. It prints the unknowns of each run and their sum, stops with an error if no wake-up reached READY, dropped PRECHG, FASTCHG and AMB_SAMPLE, or raised LED_ON in the mode, and fails if the routed netlist is missing.
- flow/run.sh runs the stock OpenROAD flow for sky130hd with the ss_100C_1v60 and ff_n40C_1v95 Liberty, a 5% derate and a 125 ns clock. It fails if the flow fails, if the final odb, Verilog or reports are missing, or if a figure cannot be read from the metrics.

Each script takes its output folder as the first argument or from $SIGNOFF_DIR.

Both logic benches were checked against broken copies of the RTL (scratch copies of rtl/jpt_seq.sv, tb_seq and the RTL run of tb_seq_reset). Every copy below failed at least one bench.

| Broken copy | tb_seq failures | tb_seq_reset unknowns (RTL) |
|---|---|---|
| pre_done without reset | 13644 | 366 |
| fast_done without reset | 19408 | 742 |
| READY without reset | 101912 | 2378 |
| counter without reset | 42668 | stops, no wake-up |
| PRECHG one clock late | 2921 | 0 |
| FASTCHG one clock late | 12525 | 0 |
| READY one clock early | 11576 | 0 |
| PRECHG gated by fast_done | 5760 | 0 |
| one-flop synchroniser | 9186 | 0 |
| clock not gated after READY | 1818 | 0 |
| sample_done without reset | 16042 | 2131 |
| led_done without reset | 17330 | 2258 |
| AMB_EN used directly, no mode latch | 49857 | 0 |
| mode latch open while PWRUP is high | 49857 | 1 |
| AMB_SAMPLE one clock late | 1278 | 0 |
| LED_ON one clock early | 1278 | 0 |
| READY in the mode one clock late | 1182 | 0 |
| LED_ON low without the mode | 31689 | 0 |
| AMB_SAMPLE not gated by the mode | 31212 | 0 |
| AMB_MODE not gated by PWRUP | 8142 | 0 |
| counter sized for READY_CYCLES only | 24488 | stops, no wake-up |

A changed default count is not one of them, because the reference model follows the instance. PRE_CYCLES, FAST_CYCLES and READY_CYCLES are held by the rows on the wake-up times. AMB_CYCLES and LED_CYCLES are held by the rows amb_ready and amb_ready_late of tb_amb.

With the kit's unknown initial latch state left in place, the routed run of tb_seq_reset gave 5866 unknowns, all after the first wake-up.

## Results

The logic benches were run with `signoff sim signoff/jaspulsetia.toml BENCH -j 1` on the build of `make seq` with the counts 1/4/13/16/10 of the first cut. The mode's counts are now 23 and 13, and the CI run of the shipped counts gives the same verdicts.

| Logic bench | Figure |
|---|---|
| tb_seq | failures = 0 (106220 checks) |
| tb_seq_reset | unknowns = 0 (23111 samples on the RTL, 23122 on each routed run) |
| flow | setup_slack_ns = 121.664, hold_slack_ns = 0.207, route_violations = 0 (59 s) |

The flow reports three max-slew warnings on the input nets of CLK, PWRUP and AMB_EN. They come from the 2 ns input transition in the SDC, which matches the benches and is beyond the 1.5 ns limit of the Liberty. The transistor runs below use those edges. The flow also reports one unclocked latch pin, the gate of the mode latch. Its data path starts at AMB_EN, which is a false path, and no flop reads its output earlier than two clocks after PWRUP closes it.

The transistor figures below come from standalone ngspice transients of each view on the kit models, outside sign-off, with the counts of the first cut (16 and 10) and the cell view of the same `make seq`. PWRUP, CLK and AMB_EN came through 1 kOhm with 2 ns edges, the first CLK rise was 5 ns after PWRUP, PWRUP fell at 5 us, and each output carried 20 fF. Times are taken at 0.9 V. The ff_hot column is ff at 1.9 V and 85 C with high passives.

| Figure | d_cosim, tt | cells, tt | cells, ff_hot |
|---|---|---|---|
| PRECHG and FASTCHG rise after PWRUP | 0.64 ns | 0.72 ns | 0.62 ns |
| LED_ON rise after PWRUP, mode off | 0.64 ns | 0.73 ns | 0.61 ns |
| AMB_MODE rise after PWRUP, mode on | 0.64 ns | 0.73 ns | 0.63 ns |
| READY rise after PWRUP, mode off | 1.7556 us | 1.7559 us | 1.7557 us |
| LED_ON rise after PWRUP, mode on | 2.2556 us | 2.2560 us | 2.2558 us |
| READY rise after PWRUP, mode on | 3.5056 us | 3.5059 us | 3.5057 us |
| READY fall after PWRUP low | 0.65 ns | 0.90 ns | 0.61 ns |
| LED_ON fall after PWRUP low | 0.65 ns | 0.82 ns | 0.55 ns |
| AVDD current after READY, CLK running, mode off | | 0.152 uA | 0.249 uA |
| AVDD current after READY, CLK running, mode on | | 0.152 uA | 0.250 uA |
| AVDD current with PWRUP low, CLK running | | 0.0014 uA | 0.0115 uA |

Currents are averages over 8 clock periods, and the transient step is 0.05 ns at most. A coarser step misses the short-circuit charge of the clock inverters, which set the current before the or2b was added (0.10 uA at a 1 ns step against 0.17 uA at 0.05 ns). The current with PWRUP low is the same with AMB_EN high or low to the digits shown.

PRECHG, FASTCHG and AMB_SAMPLE falls in both clock phases came from a second set of runs at tt with a 0.2 ns step and the first CLK rise 5 ns or 124 ns after PWRUP. The two views agree within 0.2 ns there. PRECHG and FASTCHG fall at 0.2557 and 0.6307 us in d_cosim with either mode, and AMB_SAMPLE falls at 2.1307 us (d_cosim) and 2.1309 us (cells).

In the whole circuit, tb_wake, tb_idd and tb_stopclk at tt gave the same figures with AMB_EN tied low as before the mode was added, apart from 0.01 pJ more energy a reading in tb_wake (the LED_ON buffer) and 0.3 nA more active current in tb_idd. tb_pd gave 0.0020 uA against 0.0017 uA at tt and 0.0106 uA against 0.0080 uA at ff_hot, from the leakage of the added cells.
