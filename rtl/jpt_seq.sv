// Wake-up sequencer that times the precharge and fast-charge windows and READY from PWRUP.
module jpt_seq #(
  parameter int PRE_CYCLES   = 1,
  parameter int FAST_CYCLES  = 4,
  parameter int READY_CYCLES = 13
) (
  input  logic PWRUP,
  input  logic CLK,
  output logic READY,
  output logic FASTCHG,
  output logic PRECHG
);

  localparam int COUNT_WIDTH = $clog2(READY_CYCLES + 1);

  if (PRE_CYCLES < 1 || PRE_CYCLES > FAST_CYCLES || FAST_CYCLES > READY_CYCLES) begin : check_counts
    $error("jpt_seq needs 1 <= PRE_CYCLES <= FAST_CYCLES <= READY_CYCLES");
  end

  logic                   root_clock;
  logic                   enable;
  logic                   gated_clock;
  logic [1:0]             sync;         // PWRUP release synchroniser
  logic                   released;
  logic [COUNT_WIDTH-1:0] count;
  logic                   pre_done;
  logic                   fast_done;
  logic                   ready;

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

  // SEQUENCE
  assign released = sync[1];

  always_ff @(posedge gated_clock or negedge PWRUP)
    if (!PWRUP) begin
      sync      <= '0;
      count     <= '0;
      pre_done  <= 1'b0;
      fast_done <= 1'b0;
      ready     <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (released) begin
        count <= count + 1'b1;
        if (count == COUNT_WIDTH'(PRE_CYCLES - 1))   pre_done  <= 1'b1;
        if (count == COUNT_WIDTH'(FAST_CYCLES - 1))  fast_done <= 1'b1;
        if (count == COUNT_WIDTH'(READY_CYCLES - 1)) ready     <= 1'b1;
      end
    end

  // OUTPUTS
  // PWRUP is gated in directly so that PRECHG and FASTCHG rise without waiting
  // for a clock.
  assign PRECHG  = PWRUP & ~pre_done;
  assign FASTCHG = PWRUP & ~fast_done;
  assign READY   = ready;

endmodule
