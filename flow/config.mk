export DESIGN_NAME     = jpt_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SEQ_ROOT)/rtl/jpt_seq.sv
export SDC_FILE        = $(SEQ_ROOT)/flow/jpt_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The slowest and fastest Liberty files of the kit bracket 1.7 to 1.9 V and 0 to 85 C.
SEQ_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5.52 5.44 54.28 54.4
export PLACE_DENSITY   = 0.5
