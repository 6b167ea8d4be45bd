`timescale 1ns / 1ps

module seq_check #(
  parameter int FAST_CYCLES  = 8,
  parameter int READY_CYCLES = 36
) (
  input  logic PWRUP,
  input  logic CLK,
  output int   failures,
  output int   checks
);

  logic READY;
  logic FASTCHG;

  jpt_seq #(
    .FAST_CYCLES  (FAST_CYCLES),
    .READY_CYCLES (READY_CYCLES)
  ) dut (
    .PWRUP   (PWRUP),
    .CLK     (CLK),
    .READY   (READY),
    .FASTCHG (FASTCHG)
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
    logic expected_fast;
    logic expected_ready;

    expected_fast  = PWRUP && edges < 2 + FAST_CYCLES;
    expected_ready = PWRUP && edges >= 2 + READY_CYCLES;
    checks = checks + 1;
    if (FASTCHG !== expected_fast || READY !== expected_ready) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%0d/%0d %s at %0t, edge %0d: FASTCHG %b READY %b, expected %b %b",
                 FAST_CYCLES, READY_CYCLES, event_name, $time, edges,
                 FASTCHG, READY, expected_fast, expected_ready);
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

  always @(posedge dut.gated_clock) gated_edges = gated_edges + 1;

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
        $display("%0d/%0d gated clock ran %0d edges %s, at %0t",
                 FAST_CYCLES, READY_CYCLES, gated_edges - gated_mark, phase, $realtime);
    end
  endfunction

endmodule


module tb_seq;

  localparam int  PULSES = 400;
  localparam real HALF_PERIOD = 62.5;   // 8 MHz

  // Start PWRUP high and drop it at 1 ns. The clear is edge-triggered in
  // simulation and would otherwise leave the random power-on state in place.
  logic PWRUP = 1'b1;
  logic CLK   = 1'b0;
  int   failures [2];
  int   checks [2];

  always #(HALF_PERIOD) CLK = ~CLK;

  seq_check #(.FAST_CYCLES(8), .READY_CYCLES(36)) full_count (
    .PWRUP (PWRUP), .CLK (CLK), .failures (failures[0]), .checks (checks[0])
  );

  seq_check #(.FAST_CYCLES(2), .READY_CYCLES(5)) short_count (
    .PWRUP (PWRUP), .CLK (CLK), .failures (failures[1]), .checks (checks[1])
  );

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

  initial begin
    wait_ps(1000, 1000);
    PWRUP = 1'b0;
    repeat (PULSES) begin
      wait_ps(10_000, 1_000_000);
      PWRUP = 1'b1;
      if (next_random() % 4 == 0) wait_ps(10_000, 1_500_000);
      else wait_ps(1_000_000, 7_000_000);
      PWRUP = 1'b0;
    end
    wait_ps(1_000_000, 1_000_000);

    $display("checks = %0d", checks[0] + checks[1]);
    if (checks[0] == 0 || checks[1] == 0) $fatal(1, "no checks were made");
    $display("failures = %0d", failures[0] + failures[1]);
    $finish;
  end

endmodule
