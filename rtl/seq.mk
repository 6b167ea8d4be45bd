# SEQUENCER BUILD
SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/jpt_seq.sv
SEQ_COSIM   := $(SEQ_BUILD)/jpt_seq_cosim.so
SEQ_FLOW    := $(SEQ_BUILD)/flow
SEQ_RESULTS := $(SEQ_FLOW)/results/sky130hd/jpt_seq/base
SEQ_ROUTED  := $(SEQ_BUILD)/jpt_seq_routed.v
SEQ_CELLS   := $(SEQ_BUILD)/jpt_seq_cells.sp

.PHONY: seq seq-bench seq-reset seq-flow seq-clean

seq: $(SEQ_COSIM) $(SEQ_ROUTED) $(SEQ_CELLS)

# vlnggen names the library after the first .v file and writes into the
# current folder, so it runs inside the build folder.
$(SEQ_COSIM): rtl/jpt_seq_cosim.v $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	rm -rf $@ $(SEQ_BUILD)/jpt_seq_cosim_obj_dir
	cd $(SEQ_BUILD) && ngspice vlnggen -- --top-module jpt_seq_cosim \
	  ../../rtl/jpt_seq_cosim.v ../../$(SEQ_RTL) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(SEQ_BUILD)/vlnggen.log; exit 1; }

# ROUTED NETLIST
# The benches simulate the netlist of this flow run, so what they see is what
# was timed and routed.
$(SEQ_RESULTS)/6_final.odb $(SEQ_RESULTS)/6_final.v &: $(SEQ_RTL) flow/run.sh flow/config.mk flow/jpt_seq.sdc
	sh flow/run.sh $(SEQ_FLOW)

$(SEQ_ROUTED): $(SEQ_RESULTS)/6_final.v
	cp $< $@

$(SEQ_CELLS): rtl/jpt_seq_cells.tcl $(SEQ_RESULTS)/6_final.odb
	openroad -no_init -exit rtl/jpt_seq_cells.tcl > $(SEQ_BUILD)/cells.log 2>&1 || \
	  { tail -20 $(SEQ_BUILD)/cells.log; exit 1; }
	@test -s $@

# LOGIC BENCHES
seq-bench:
	benches/tb_seq/run.sh $(SEQ_BUILD)/tb_seq

seq-reset: $(SEQ_ROUTED)
	benches/tb_seq_reset/run.sh $(SEQ_BUILD)/tb_seq_reset

seq-flow:
	flow/run.sh $(SEQ_BUILD)/flow_check

seq-clean:
	rm -rf $(SEQ_BUILD)
