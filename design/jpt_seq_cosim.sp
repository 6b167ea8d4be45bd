.subckt JPT_SEQ AVDD AVSS PWRUP CLK AMB_EN READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE

* INPUT BRIDGE
AIN [PWRUP CLK AMB_EN] [PWRUP_D CLK_D AMB_EN_D] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* SEQUENCER
ALOGIC [PWRUP_D CLK_D AMB_EN_D] [READY_D FASTCHG_D PRECHG_D AMB_SAMPLE_D LED_ON_D AMB_MODE_D] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/jpt_seq_cosim.so" delay=300p

* OUTPUT BRIDGE
AOUT [READY_D FASTCHG_D PRECHG_D AMB_SAMPLE_D LED_ON_D AMB_MODE_D]
+ [READY_A FASTCHG_A PRECHG_A AMB_SAMPLE_A LED_ON_A AMB_MODE_A] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=200p t_fall=200p

* OUTPUT BUFFERS
* The bridge levels are fixed, so kit buffers on AVDD give the outputs their real levels and edges.
XBUF_READY READY_A AVSS AVSS AVDD AVDD READY sky130_fd_sc_hd__buf_2
XBUF_FASTCHG FASTCHG_A AVSS AVSS AVDD AVDD FASTCHG sky130_fd_sc_hd__buf_2
XBUF_PRECHG PRECHG_A AVSS AVSS AVDD AVDD PRECHG sky130_fd_sc_hd__buf_2
XBUF_AMB_SAMPLE AMB_SAMPLE_A AVSS AVSS AVDD AVDD AMB_SAMPLE sky130_fd_sc_hd__buf_2
XBUF_LED_ON LED_ON_A AVSS AVSS AVDD AVDD LED_ON sky130_fd_sc_hd__buf_2
XBUF_AMB_MODE AMB_MODE_A AVSS AVSS AVDD AVDD AMB_MODE sky130_fd_sc_hd__buf_2

.ends JPT_SEQ
