# Wake-up sequencer

jpt_seq counts clocks from the release of PWRUP. It holds FASTCHG high for the fast charge of the VCM decoupling capacitor, then raises READY once VOUT has had time to settle. It is synthesisable SystemVerilog (rtl/jpt_seq.sv) placed on AVDD and AVSS, with no separate digital supply.

## Ports

| Port | Direction | Description |
|---|---|---|
| PWRUP | input | High powers the front end up. Asynchronous to CLK, and low clears every flop |
| CLK | input | 8 MHz clock, free-running |
| READY | output | High from READY_CYCLES clocks after the release until PWRUP falls |
| FASTCHG | output | High from PWRUP rising until FAST_CYCLES clocks after the release |

## Operation

PWRUP low clears the synchroniser, the counter and both flags asynchronously. When PWRUP rises, FASTCHG follows at once through a gate (PWRUP and not fast_done), so the fast-charge switch closes without waiting for a clock. The release then passes a two-flop synchroniser, and the counter starts on the clock after it. FASTCHG falls when the counter reaches FAST_CYCLES and READY rises when it reaches READY_CYCLES. PWRUP low clears READY and FASTCHG within a gate delay.

The first counted edge is the first CLK rise after PWRUP, whatever its phase. Edge 2 releases the counter, FASTCHG falls on edge 2 + FAST_CYCLES and READY rises on edge 2 + READY_CYCLES. The time of edge 1 after PWRUP lies between 0 and one clock period, which gives these windows at 8 MHz:

| Parameter | Value | Event | Edge | Time after PWRUP |
|---|---|---|---|---|
| FAST_CYCLES | 5 | FASTCHG falls | 7 | 0.75 to 0.875 us |
| READY_CYCLES | 36 | READY rises | 38 | 4.625 to 4.75 us |

Both counts are parameters, and elaboration stops unless 1 <= FAST_CYCLES <= READY_CYCLES. The counter is $clog2(READY_CYCLES + 1) bits wide.

## Clock gating

No flop toggles while PWRUP is low or after READY, because the counter clock is gated at the root. Two cells do this:

- sky130_fd_sc_hd__or2b_1 holds its output high while PWRUP is low, so the free-running CLK stops at this cell.
- sky130_fd_sc_hd__dlclkp_1 gates that clock with PWRUP and not READY.

The or2b is needed because the dlclkp contains two clock inverters that switch with every CLK edge, whatever its enable. Without the or2b, the sequencer drew 0.174 uA from AVDD at ff_hot while powered down, against 0.15 uA in the budget. The hold level is high rather than low so that PWRUP never makes a rising edge on the gated clock. When PWRUP rises during a high phase of CLK, the latch in the dlclkp stays closed and the first edge comes after the next low phase.

Both cells are instantiated by name under `ifdef SYNTHESIS`, so synthesis cannot replace them with cells whose inputs see CLK through an inverter. Simulation uses a behavioural model of the same gate (an OR, a latch transparent while the clock is low and an AND).

The gate may pass one edge at the instant PWRUP falls while CLK is low. That edge arrives with the asynchronous clear and has no effect. At the release, only the first synchroniser flop has a changing input, so a runt edge can do no more than make that flop metastable.

## Views

Two SPICE views define `.subckt JPT_SEQ AVDD AVSS PWRUP CLK READY FASTCHG`, and a deck selects one by the file it includes. Both use kit cells, so the deck must also include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.

- design/jpt_seq_cosim.sp runs the RTL in ngspice through d_cosim and Verilator. An adc_bridge senses PWRUP and CLK at 0.9 V, and the d_cosim model drives a dac_bridge. Two sky130_fd_sc_hd__buf_2 cells on AVDD give READY and FASTCHG their real levels and edges. The bridge delays are 50 ps in, 300 ps in the model and 200 ps edges out. The model path is written as $ROOT/build/seq/jpt_seq_cosim.so, and $ROOT must be replaced by the repository root before the deck runs.
- build/seq/jpt_seq_cells.sp holds the synthesised netlist as kit-cell transistors, with VPWR and VPB on AVDD and VGND and VNB on AVSS. It is the view for supply-current benches, because d_cosim draws no current.

The wrapper rtl/jpt_seq_cosim.v gives d_cosim one input vector {PWRUP, CLK} and one output vector {READY, FASTCHG}, since vlnggen reorders separate ports.

## Build

rtl/seq.mk is included from the top Makefile and is run from the repository root.

| Target | Output | Tool |
|---|---|---|
| build/seq/jpt_seq_cosim.so | d_cosim library | ngspice vlnggen, Verilator |
| build/seq/jpt_seq_synth.v | netlist on sky130_fd_sc_hd, tt Liberty | Yosys with read_slang (rtl/jpt_seq_synth.tcl) |
| build/seq/jpt_seq_cells.sp | kit-cell SPICE view | OpenROAD write_cdl (rtl/jpt_seq_cells.tcl) |
| seq | all three above | |
| seq-bench, seq-reset, seq-flow | logic benches and the stock flow | |

Synthesis avoids the lpflow and probe cells, as the stock flow does. Bus bits are renamed (count_0) because brackets are not safe in SPICE node names. write_cdl sorts the ports by name, so the script rewrites the subcircuit line.

## Verification

- benches/tb_seq is a Verilator testbench. It runs two instances (8/36 and 2/5) against a reference model for 400 PWRUP pulses of random length and phase. It compares READY and FASTCHG at every falling CLK edge and 1 ps after every PWRUP edge, and counts any gated-clock edge while powered down or after READY.
- benches/tb_seq_reset is an Icarus test. PWRUP starts unknown and goes low, and after four clocks the outputs are sampled every nanosecond and on every change through three wake-ups. The test stops with an error if no wake-up reached READY.
- flow/run.sh runs the stock OpenROAD flow for sky130hd with the ss_100C_1v60 and ff_n40C_1v95 Liberty, a 5% derate and a 125 ns clock.

Each script takes its output folder as the first argument or from $SIGNOFF_DIR.

Both logic benches were checked against broken copies of the RTL. Every copy below failed at least one bench.

| Broken copy | tb_seq failures | tb_seq_reset unknowns |
|---|---|---|
| fast_done without reset | 5574 | 1241 |
| READY without reset | 25724 | 5252 |
| counter without reset | 8278 | stops, no wake-up |
| FASTCHG one clock late | 678 | 0 |
| one-flop synchroniser | 1168 | 0 |
| clock not gated after READY | 458 | 0 |

## Results

Transistor figures come from the schematic (the cell netlist and the kit models) in standalone transients, taken while FAST_CYCLES was 8. With 5 the FASTCHG fall comes three clocks (0.375 us) earlier, and tb_wake prints it as t_fastchg_us. PWRUP and CLK came through 1 kOhm with 2 ns edges, the first CLK rise was 5 ns after PWRUP, and each output carried 20 fF.

| Figure | d_cosim, tt | cells, tt | cells, ff_hot |
|---|---|---|---|
| FASTCHG rise after PWRUP | 0.64 ns | 0.41 ns | 0.24 ns |
| FASTCHG fall after PWRUP | 1.1307 us | 1.1307 us | 1.1305 us |
| READY rise after PWRUP | 4.6306 us | 4.6307 us | 4.6305 us |
| READY fall after PWRUP low | 0.65 ns | 0.65 ns | 0.46 ns |
| AVDD current after READY, CLK running | | 0.151 uA | 0.245 uA |
| AVDD current with PWRUP low, CLK running | | 0.0005 uA | 0.0046 uA |

With PWRUP rising in a high phase of CLK (next rise 95 ns later), both the d_cosim view and the cells at tt gave 1.2207 us for the FASTCHG fall and 4.7207 us for READY, one clock later as expected.

Currents are averages over 8 to 16 clock periods, and the transient step is 0.05 ns at most. A coarser step misses the short-circuit charge of the clock inverters, which set the current before the or2b was added (0.10 uA at a 1 ns step against 0.17 uA at 0.05 ns).

| Logic bench | Figure |
|---|---|
| tb_seq | failures = 0 (26995 checks) |
| tb_seq_reset | unknowns = 0 (14621 samples) |
| flow | setup_slack_ns = 121.297, hold_slack_ns = 0.204, route_violations = 0 (71 s) |

The flow reports two max-slew warnings on the input nets of CLK and PWRUP. They come from the 2 ns input transition in the SDC, which matches the benches and is beyond the 1.5 ns limit of the Liberty. The transistor runs above use those edges.
