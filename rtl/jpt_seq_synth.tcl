set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# READ
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS rtl/jpt_seq.sv --top jpt_seq
yosys hierarchy -check -top jpt_seq

# MAP
yosys synth -top jpt_seq -flatten
yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Bus bits become plain names because brackets are not safe in SPICE node names.
yosys splitnets -format _
yosys opt_clean -purge

# REPORT
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr build/seq/jpt_seq_synth.v
