`timescale 1ns / 1ps

module seq_check (
  input  logic  PWRUP,
  input  logic  CLK,
  input  logic  READY,
  input  logic  FASTCHG,
  input  logic  PRECHG,
  input  logic  gated_clock,
  input  int    pre_cycles,
  input  int    fast_cycles,
  input  int    ready_cycles,
  output int    failures,
  output int    checks
);

  initial begin
    failures = 0;
    checks   = 0;
  end

  // REFERENCE MODEL
  // The first counted edge is the first CLK rise after PWRUP rises, whatever
  // the phase, because the clock gate opens only in a low phase of CLK.
  int edges = 0;

  always @(posedge PWRUP) edges = 0;

  always @(posedge CLK)
    if (PWRUP) edges = edges + 1;

  function automatic void compare(string event_name);
    logic expected_pre;
    logic expected_fast;
    logic expected_ready;

    expected_pre   = PWRUP && edges < 2 + pre_cycles;
    expected_fast  = PWRUP && edges < 2 + fast_cycles;
    expected_ready = PWRUP && edges >= 2 + ready_cycles;
    checks = checks + 1;
    if (PRECHG !== expected_pre || FASTCHG !== expected_fast || READY !== expected_ready) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%0d/%0d/%0d %s at %0t, edge %0d: PRECHG %b FASTCHG %b READY %b, expected %b %b %b",
                 pre_cycles, fast_cycles, ready_cycles, event_name, $time, edges,
                 PRECHG, FASTCHG, READY, expected_pre, expected_fast, expected_ready);
    end
  endfunction

  // CYCLE AND CLEAR CHECKS
  always @(negedge CLK) compare("cycle");

  always @(PWRUP) begin
    #0.001;
    compare(PWRUP ? "wake-up" : "clear");
  end

  // GATED CLOCK
  // Edges are counted 1 ps after PWRUP falls or READY rises, because the gate may
  // pass one edge at exactly that instant.
  int gated_edges = 0;
  int gated_mark  = 0;

  always @(posedge gated_clock) gated_edges = gated_edges + 1;

  always @(negedge PWRUP) begin
    if (READY === 1'b1) check_quiet("after READY");
    #0.001;
    gated_mark = gated_edges;
  end

  always @(posedge READY) begin
    #0.001;
    gated_mark = gated_edges;
  end

  always @(posedge PWRUP) check_quiet("while powered down");

  function automatic void check_quiet(string phase);
    checks = checks + 1;
    if (gated_edges != gated_mark) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%0d/%0d/%0d gated clock ran %0d edges %s, at %0t",
                 pre_cycles, fast_cycles, ready_cycles, gated_edges - gated_mark, phase, $realtime);
    end
  endfunction

endmodule


module tb_seq;

  localparam int  PULSES = 600;
  localparam real HALF_PERIOD = 62.5;   // 8 MHz

  // Start PWRUP high and drop it at 1 ns. The clear is edge-triggered in
  // simulation and would otherwise leave the random power-on state in place.
  logic PWRUP = 1'b1;
  logic CLK   = 1'b0;
  logic READY [3];
  logic FASTCHG [3];
  logic PRECHG [3];
  int   failures [3];
  int   checks [3];

  always #(HALF_PERIOD) CLK = ~CLK;

  // SHIPPED COUNTS
  jpt_seq shipped (
    .PWRUP (PWRUP), .CLK (CLK), .READY (READY[0]), .FASTCHG (FASTCHG[0]), .PRECHG (PRECHG[0])
  );

  seq_check check_shipped (
    .PWRUP (PWRUP), .CLK (CLK),
    .READY (READY[0]), .FASTCHG (FASTCHG[0]), .PRECHG (PRECHG[0]),
    .gated_clock (shipped.gated_clock),
    .pre_cycles (shipped.PRE_CYCLES), .fast_cycles (shipped.FAST_CYCLES),
    .ready_cycles (shipped.READY_CYCLES),
    .failures (failures[0]), .checks (checks[0])
  );

  // BOUNDS OF THE COUNTS
  jpt_seq #(.PRE_CYCLES(2), .FAST_CYCLES(2), .READY_CYCLES(5)) equal_windows (
    .PWRUP (PWRUP), .CLK (CLK), .READY (READY[1]), .FASTCHG (FASTCHG[1]), .PRECHG (PRECHG[1])
  );

  seq_check check_equal_windows (
    .PWRUP (PWRUP), .CLK (CLK),
    .READY (READY[1]), .FASTCHG (FASTCHG[1]), .PRECHG (PRECHG[1]),
    .gated_clock (equal_windows.gated_clock),
    .pre_cycles (equal_windows.PRE_CYCLES), .fast_cycles (equal_windows.FAST_CYCLES),
    .ready_cycles (equal_windows.READY_CYCLES),
    .failures (failures[1]), .checks (checks[1])
  );

  jpt_seq #(.PRE_CYCLES(3), .FAST_CYCLES(6), .READY_CYCLES(6)) ready_at_fast (
    .PWRUP (PWRUP), .CLK (CLK), .READY (READY[2]), .FASTCHG (FASTCHG[2]), .PRECHG (PRECHG[2])
  );

  seq_check check_ready_at_fast (
    .PWRUP (PWRUP), .CLK (CLK),
    .READY (READY[2]), .FASTCHG (FASTCHG[2]), .PRECHG (PRECHG[2]),
    .gated_clock (ready_at_fast.gated_clock),
    .pre_cycles (ready_at_fast.PRE_CYCLES), .fast_cycles (ready_at_fast.FAST_CYCLES),
    .ready_cycles (ready_at_fast.READY_CYCLES),
    .failures (failures[2]), .checks (checks[2])
  );

  // COVERAGE OF THE SHIPPED INSTANCE
  int wake_high_phase = 0;
  int wake_low_phase  = 0;
  int clear_in_pre    = 0;
  int clear_in_fast   = 0;
  int clear_counting  = 0;
  int clear_ready     = 0;

  always @(posedge PWRUP)
    if (CLK) wake_high_phase++;
    else wake_low_phase++;

  // The outputs have already cleared when this runs, so the window is taken
  // from the reference model's edge count.
  always @(negedge PWRUP)
    if (check_shipped.edges < 2 + shipped.PRE_CYCLES) clear_in_pre++;
    else if (check_shipped.edges < 2 + shipped.FAST_CYCLES) clear_in_fast++;
    else if (check_shipped.edges < 2 + shipped.READY_CYCLES) clear_counting++;
    else clear_ready++;

  // STIMULUS
  int unsigned     seed = 32'h2545_f491;
  longint unsigned now_ps = 0;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // Every PWRUP edge keeps at least 2 ps from a CLK edge, so the bench never
  // races the zero-delay model.
  task automatic wait_ps(int unsigned low, int unsigned high);
    int unsigned     span;
    int unsigned     offset;
    longint unsigned step;
    longint unsigned phase;

    span   = high - low + 1;
    offset = low + next_random() % span;
    step   = 64'(offset);
    phase = (now_ps + step) % 62500;
    if (phase < 2) step += 2;
    if (phase > 62498) step += 3;
    now_ps += step;
    #(real'(step) / 1000.0);
  endtask

  // One pulse in six ends near the precharge window and one in six before or
  // near READY of the shipped counts.
  initial begin
    wait_ps(1000, 1000);
    PWRUP = 1'b0;
    repeat (PULSES) begin
      wait_ps(10_000, 1_000_000);
      PWRUP = 1'b1;
      case (next_random() % 6)
        0:       wait_ps(10_000, 400_000);
        1:       wait_ps(400_000, 1_900_000);
        default: wait_ps(1_900_000, 4_000_000);
      endcase
      PWRUP = 1'b0;
    end
    wait_ps(1_000_000, 1_000_000);

    $display("shipped counts = %0d/%0d/%0d", shipped.PRE_CYCLES, shipped.FAST_CYCLES,
             shipped.READY_CYCLES);
    $display("wake-ups in high and low CLK phase = %0d, %0d", wake_high_phase, wake_low_phase);
    $display("clears in precharge, fast charge, count, READY = %0d, %0d, %0d, %0d",
             clear_in_pre, clear_in_fast, clear_counting, clear_ready);
    $display("checks = %0d", checks[0] + checks[1] + checks[2]);
    if (checks[0] == 0 || checks[1] == 0 || checks[2] == 0) $fatal(1, "no checks were made");
    if (wake_high_phase == 0 || wake_low_phase == 0 || clear_in_pre == 0 || clear_in_fast == 0 ||
        clear_counting == 0 || clear_ready == 0)
      $fatal(1, "the stimulus missed a phase or a window");
    $display("failures = %0d", failures[0] + failures[1] + failures[2]);
    $finish;
  end

endmodule
