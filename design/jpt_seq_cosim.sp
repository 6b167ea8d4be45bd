.subckt JPT_SEQ AVDD AVSS PWRUP CLK READY FASTCHG PRECHG

* INPUT BRIDGE
AIN [PWRUP CLK] [PWRUP_D CLK_D] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* SEQUENCER
ALOGIC [PWRUP_D CLK_D] [READY_D FASTCHG_D PRECHG_D] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/jpt_seq_cosim.so" delay=300p

* OUTPUT BRIDGE
AOUT [READY_D FASTCHG_D PRECHG_D] [READY_A FASTCHG_A PRECHG_A] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=200p t_fall=200p

* OUTPUT BUFFERS
* The bridge levels are fixed, so kit buffers on AVDD give the outputs their real levels and edges.
XBUF_READY READY_A AVSS AVSS AVDD AVDD READY sky130_fd_sc_hd__buf_2
XBUF_FASTCHG FASTCHG_A AVSS AVSS AVDD AVDD FASTCHG sky130_fd_sc_hd__buf_2
XBUF_PRECHG PRECHG_A AVSS AVSS AVDD AVDD PRECHG sky130_fd_sc_hd__buf_2

.ends JPT_SEQ
