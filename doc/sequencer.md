# Wake-up sequencer

jpt_seq counts clocks from the release of PWRUP. It holds PRECHG high for the VIN precharge, FASTCHG high for the fast charge of the VCM decoupling capacitor, and raises READY once VOUT has had time to settle. It is synthesisable SystemVerilog (rtl/jpt_seq.sv) placed on AVDD and AVSS, with no separate digital supply.

## Ports

| Port | Direction | Description |
|---|---|---|
| PWRUP | input | High powers the front end up. Asynchronous to CLK, and low clears every flop |
| CLK | input | 8 MHz clock, free-running |
| READY | output | High from READY_CYCLES clocks after the release until PWRUP falls |
| FASTCHG | output | High from PWRUP rising until FAST_CYCLES clocks after the release |
| PRECHG | output | High from PWRUP rising until PRE_CYCLES clocks after the release |

## Operation

PWRUP low clears the synchroniser, the counter and the three flags asynchronously. When PWRUP rises, PRECHG and FASTCHG follow at once through gates (PWRUP and not pre_done, PWRUP and not fast_done), so the precharge and fast-charge switches close without waiting for a clock. The release then passes a two-flop synchroniser, and the counter starts on the clock after it. PRECHG falls when the counter reaches PRE_CYCLES, FASTCHG when it reaches FAST_CYCLES, and READY rises when it reaches READY_CYCLES. PWRUP low clears all three outputs within a few gate delays.

The first counted edge is the first CLK rise after PWRUP, whatever its phase. Edge 2 releases the counter. PRECHG falls on edge 2 + PRE_CYCLES, FASTCHG on edge 2 + FAST_CYCLES and READY rises on edge 2 + READY_CYCLES. In the benches edge 1 comes 5 ns to one clock period after PWRUP, which gives these windows at 8 MHz:

| Parameter | Value | Event | Edge | Time after PWRUP |
|---|---|---|---|---|
| PRE_CYCLES | 1 | PRECHG falls | 3 | 0.255 to 0.375 us |
| FAST_CYCLES | 4 | FASTCHG falls | 6 | 0.630 to 0.750 us |
| READY_CYCLES | 13 | READY rises | 15 | 1.755 to 1.875 us |

The parameter defaults in rtl/jpt_seq.sv are the shipped counts, and model/jpt_model.py reads them from there. Elaboration stops unless 1 <= PRE_CYCLES <= FAST_CYCLES <= READY_CYCLES. The counter is $clog2(READY_CYCLES + 1) bits wide, 4 bits for the shipped counts.

READY at 13 counts leaves 125 ns of the 2 us wake-up target for the logic and buffer delays at the late clock phase. A 14th count would put READY at up to 2.000 us with no margin.

## Clock gating

No flop toggles while PWRUP is low or after READY, because the counter clock is gated at the root. Two cells do this:

- sky130_fd_sc_hd__or2b_1 holds its output high while PWRUP is low, so the free-running CLK stops at this cell.
- sky130_fd_sc_hd__dlclkp_1 gates that clock with PWRUP and not READY.

The or2b is needed because the dlclkp contains two clock inverters that switch with every CLK edge, whatever its enable. Without the or2b, the sequencer drew 0.174 uA from AVDD at ff_hot while powered down, against 0.15 uA in the budget. The hold level is high rather than low so that PWRUP never makes a rising edge on the gated clock. When PWRUP rises during a high phase of CLK, the latch in the dlclkp stays closed and the first edge comes after the next low phase.

Both cells are instantiated by name under `ifdef SYNTHESIS`, so synthesis cannot replace them with cells whose inputs see CLK through an inverter. Simulation uses a behavioural model of the same gate (an OR, a latch transparent while the clock is low and an AND).

The gate may pass one edge at the instant PWRUP falls while CLK is low. That edge arrives with the asynchronous clear and has no effect. At the release, only the first synchroniser flop has a changing input, so a runt edge can do no more than make that flop metastable.

The latch in the dlclkp has no reset, and the held clock keeps it closed while PWRUP is low, so after power-on it holds 0 or 1 until the first low phase of CLK with PWRUP high. Either value is safe. While PWRUP is low the latch cannot change, so the gated clock stays at that value and makes no edge when the flops leave reset. The kit's Verilog models show this state as unknown, and a flop whose reset is released under an unknown clock goes unknown, so the reset test loads each value into the latch before its first wake-up (see Verification).

## Views

Two SPICE views define `.subckt JPT_SEQ AVDD AVSS PWRUP CLK READY FASTCHG PRECHG`, and a deck selects one by the file it includes. Both use kit cells, so the deck must also include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.

- design/jpt_seq_cosim.sp runs the RTL in ngspice through d_cosim and Verilator. An adc_bridge senses PWRUP and CLK at 0.9 V, and the d_cosim model drives a dac_bridge. Three sky130_fd_sc_hd__buf_2 cells on AVDD give READY, FASTCHG and PRECHG their real levels and edges. The bridge delays are 50 ps in, 300 ps in the model and 200 ps edges out. The model path is written as $ROOT/build/seq/jpt_seq_cosim.so, and $ROOT must be replaced by the repository root before the deck runs.
- build/seq/jpt_seq_cells.sp holds the routed netlist of the build's own flow run as kit-cell transistors, with VPWR and VPB on AVDD and VGND and VNB on AVSS. It is the view for supply-current benches, because d_cosim draws no current.

The wrapper rtl/jpt_seq_cosim.v gives d_cosim one input vector {PWRUP, CLK} and one output vector {READY, FASTCHG, PRECHG}, since vlnggen reorders separate ports.

The cell view is the netlist that the flow timed and routed, so it contains the flow's additions. In the run of `make seq` these are a clkdlybuf4s15_1 on PWRUP and on each output (placed by the flow's port buffering), a clock tree of three clkbuf_8 and one clkbuf_1 load on the gated clock, and 30 tap cells. Tap cells stay in the view as the kit's empty subcircuits. Fill cells contain no devices and write_cdl leaves them out.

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

The flow synthesises jpt_seq itself, with the platform's list of cells not to use (lpflow and probe cells among them). rtl/jpt_seq_cells.tcl renames the flow's supply nets VDD and VSS to AVDD and AVSS. It also renames nets and instances whose names are not safe in ngspice (count[0] becomes count_0, and `$` becomes an underscore), and stops if two names collide. write_cdl sorts the ports by name, so the script rewrites the subcircuit line, after checking that the routed ports are exactly those of the view.

A clean `make seq` takes about 61 s, of which the flow takes 53 s.

## Verification

- benches/tb_seq is a Verilator testbench. Its first instance has no parameter override, so it runs the shipped counts, and the reference model takes the counts from each instance's parameters. Two more instances run 2/2/5 (PRECHG and FASTCHG together) and 3/6/6 (FASTCHG and READY together). The bench drives 600 PWRUP pulses of random length and phase, compares PRECHG, FASTCHG and READY at every falling CLK edge and 1 ps after every PWRUP edge, and counts any gated-clock edge while powered down or after READY. It stops with an error unless wake-ups came in both CLK phases and PWRUP fell in each window of the shipped counts (precharge, fast charge, the count to READY and after READY).
- benches/tb_seq_reset is an Icarus test. PWRUP starts unknown and goes low, and after four clocks the outputs are sampled every nanosecond and on every change through four wake-ups: one in each CLK phase that reaches READY, one that ends during the count and one that ends in the precharge window. It runs on the RTL and on build/seq/jpt_seq_routed.v with the kit's functional cell models (FUNCTIONAL, with a UNIT_DELAY of 1 ns on each flop and none on the other cells), the routed netlist twice, with the clock-gate latch loaded with 0 and with 1 through its own pins while PWRUP is low. It prints the unknowns of each run and their sum, stops with an error if no wake-up reached READY or dropped PRECHG and FASTCHG, and fails if the routed netlist is missing.
- flow/run.sh runs the stock OpenROAD flow for sky130hd with the ss_100C_1v60 and ff_n40C_1v95 Liberty, a 5% derate and a 125 ns clock. It fails if the flow fails, if the final odb, Verilog or reports are missing, or if a figure cannot be read from the metrics.

Each script takes its output folder as the first argument or from $SIGNOFF_DIR.

Both logic benches were checked against broken copies of the RTL (scratch copies of rtl/jpt_seq.sv, tb_seq and the RTL run of tb_seq_reset). Every copy below failed at least one bench.

| Broken copy | tb_seq failures | tb_seq_reset unknowns (RTL) |
|---|---|---|
| pre_done without reset | 7515 | 366 |
| fast_done without reset | 10411 | 742 |
| READY without reset | 42031 | 2378 |
| counter without reset | 10285 | stops, no wake-up |
| PRECHG one clock late | 1474 | 0 |
| FASTCHG one clock late | 7448 | 0 |
| READY one clock early | 7819 | 0 |
| PRECHG gated by fast_done | 2892 | 0 |
| one-flop synchroniser | 3334 | 0 |
| clock not gated after READY | 1284 | 0 |

A changed default count is not one of them, because the reference model follows the instance. The shipped counts are held by the rows on the wake-up times.

With the kit's unknown initial latch state left in place, the routed run of tb_seq_reset gave 5866 unknowns, all after the first wake-up.

## Results

The logic benches were run with `signoff sim signoff/jaspulsetia.toml BENCH -j 2` on the build of `make seq` with the shipped counts 1/4/13.

| Logic bench | Figure |
|---|---|
| tb_seq | failures = 0 (45188 checks) |
| tb_seq_reset | unknowns = 0 (RTL and two routed runs, 9877 samples each) |
| flow | setup_slack_ns = 121.964, hold_slack_ns = 0.204, route_violations = 0 (56 s) |

The flow reports two max-slew warnings on the input nets of CLK and PWRUP. They come from the 2 ns input transition in the SDC, which matches the benches and is beyond the 1.5 ns limit of the Liberty. The transistor runs below use those edges.

The transistor figures below come from standalone ngspice transients of each view on the kit models, outside sign-off, with the same shipped counts and the cell view of the same `make seq`. PWRUP and CLK came through 1 kOhm with 2 ns edges, the first CLK rise was 5 ns after PWRUP, and each output carried 20 fF. The ff_hot column is ff at 1.9 V and 85 C.

| Figure | d_cosim, tt | cells, tt | cells, ff_hot |
|---|---|---|---|
| PRECHG and FASTCHG rise after PWRUP | 0.63 ns | 0.70 ns | 0.40 ns |
| PRECHG fall after PWRUP | 0.2556 us | 0.2559 us | 0.2555 us |
| FASTCHG fall after PWRUP | 0.6306 us | 0.6309 us | 0.6305 us |
| READY rise after PWRUP | 1.7556 us | 1.7559 us | 1.7555 us |
| READY fall after PWRUP low | 0.64 ns | 0.90 ns | 0.61 ns |
| AVDD current after READY, CLK running | | 0.157 uA | 0.316 uA |
| AVDD current with PWRUP low, CLK running | | 0.0008 uA | 0.039 uA |

Currents are averages over 8 clock periods, and the transient step is 0.05 ns at most. A coarser step misses the short-circuit charge of the clock inverters, which set the current before the or2b was added (0.10 uA at a 1 ns step against 0.17 uA at 0.05 ns).

With PWRUP low at ff_hot the routed view draws 0.039 uA, against 0.0046 uA for the Yosys netlist of the earlier counts that the view held before. The routed view adds the clock tree and the port buffers, and the figure stays well inside the 0.15 uA share of the sequencer.
