// Wake-up sequencer that times the charge windows, the ambient sample, LED_ON and READY from PWRUP.
module jpt_seq #(
  parameter int PRE_CYCLES   = 1,
  parameter int FAST_CYCLES  = 4,
  parameter int READY_CYCLES = 13,
  parameter int AMB_CYCLES   = 23,
  parameter int LED_CYCLES   = 13
) (
  input  logic PWRUP,
  input  logic CLK,
  input  logic AMB_EN,
  output logic READY,
  output logic FASTCHG,
  output logic PRECHG,
  output logic AMB_SAMPLE,
  output logic LED_ON,
  output logic AMB_MODE
);

  localparam int LED_COUNT       = AMB_CYCLES + 1;
  localparam int AMB_READY_COUNT = LED_COUNT + LED_CYCLES;
  localparam int LAST_COUNT      = AMB_READY_COUNT > READY_CYCLES ? AMB_READY_COUNT : READY_CYCLES;
  localparam int COUNT_WIDTH     = $clog2(LAST_COUNT + 1);

  if (PRE_CYCLES < 1 || PRE_CYCLES > FAST_CYCLES || FAST_CYCLES > READY_CYCLES ||
      FAST_CYCLES > AMB_CYCLES || LED_CYCLES < 1) begin : check_counts
    $error("jpt_seq needs 1 <= PRE_CYCLES <= FAST_CYCLES <= READY_CYCLES, FAST_CYCLES <= AMB_CYCLES and LED_CYCLES >= 1");
  end

  logic                   root_clock;
  logic                   enable;
  logic                   gated_clock;
  logic [1:0]             sync;         // PWRUP release synchroniser
  logic                   released;
  logic [COUNT_WIDTH-1:0] count;
  logic                   pre_done;
  logic                   fast_done;
  logic                   sample_done;
  logic                   led_done;
  logic                   ready;
  logic                   mode;         // AMB_EN held through the wake-up

  // ROOT CLOCK GATE
  // Hold CLK high while PWRUP is low. The clock inverters inside the gate cell
  // switch on every CLK edge and would exceed the powered-down current budget,
  // and a high level keeps PWRUP from ever making a rising clock edge.
  assign enable = PWRUP & ~ready;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2b_1 clock_hold (
    .A   (CLK),
    .B_N (PWRUP),
    .X   (root_clock)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (root_clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );
`else
  logic enable_latched;

  assign root_clock = CLK | ~PWRUP;

  always_latch
    if (!root_clock) enable_latched = enable;

  assign gated_clock = root_clock & enable_latched;
`endif

  // MODE
  // The latch is open while PWRUP is low and holds through the wake-up, so
  // AMB_EN may change at any time without touching a running sequence.
  always_latch
    if (!PWRUP) mode = AMB_EN;

  // SEQUENCE
  assign released = sync[1];

  always_ff @(posedge gated_clock or negedge PWRUP)
    if (!PWRUP) begin
      sync        <= '0;
      count       <= '0;
      pre_done    <= 1'b0;
      fast_done   <= 1'b0;
      sample_done <= 1'b0;
      led_done    <= 1'b0;
      ready       <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (released) begin
        count <= count + 1'b1;
        if (count == COUNT_WIDTH'(PRE_CYCLES - 1))  pre_done    <= 1'b1;
        if (count == COUNT_WIDTH'(FAST_CYCLES - 1)) fast_done   <= 1'b1;
        if (count == COUNT_WIDTH'(AMB_CYCLES - 1))  sample_done <= 1'b1;
        if (count == COUNT_WIDTH'(LED_COUNT - 1))   led_done    <= 1'b1;
        if (count == (mode ? COUNT_WIDTH'(AMB_READY_COUNT - 1) : COUNT_WIDTH'(READY_CYCLES - 1)))
          ready <= 1'b1;
      end
    end

  // OUTPUTS
  // PWRUP is gated in directly so that PRECHG, FASTCHG, AMB_SAMPLE and LED_ON
  // (with the mode off) rise without waiting for a clock.
  assign PRECHG     = PWRUP & ~pre_done;
  assign FASTCHG    = PWRUP & ~fast_done;
  assign AMB_MODE   = PWRUP & mode;
  assign AMB_SAMPLE = PWRUP & mode & ~sample_done;
  assign LED_ON     = PWRUP & (~mode | led_done);
  assign READY      = ready;

endmodule
