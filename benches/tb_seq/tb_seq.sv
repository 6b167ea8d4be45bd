`timescale 1ns / 1ps

module seq_check (
  input  logic  PWRUP,
  input  logic  CLK,
  input  logic  AMB_EN,
  input  logic  READY,
  input  logic  FASTCHG,
  input  logic  PRECHG,
  input  logic  AMB_SAMPLE,
  input  logic  LED_ON,
  input  logic  AMB_MODE,
  input  logic  gated_clock,
  input  int    pre_cycles,
  input  int    fast_cycles,
  input  int    ready_cycles,
  input  int    amb_cycles,
  input  int    led_cycles,
  output int    failures,
  output int    checks
);

  initial begin
    failures = 0;
    checks   = 0;
  end

  // REFERENCE MODEL
  // The first counted edge is the first CLK rise after PWRUP rises, whatever
  // the phase, because the clock gate opens only in a low phase of CLK. The
  // mode is the value of AMB_EN at the rise of PWRUP.
  int edges = 0;
  bit mode  = 1'b0;

  always @(posedge PWRUP) begin
    edges = 0;
    mode  = AMB_EN;
  end

  always @(posedge CLK)
    if (PWRUP) edges = edges + 1;

  function automatic int ready_count();
    return mode ? amb_cycles + 1 + led_cycles : ready_cycles;
  endfunction

  function automatic void compare(string event_name);
    logic [5:0] expected;
    logic [5:0] seen;

    expected[5] = PWRUP && edges >= 2 + ready_count();
    expected[4] = PWRUP && edges < 2 + fast_cycles;
    expected[3] = PWRUP && edges < 2 + pre_cycles;
    expected[2] = PWRUP && mode && edges < 2 + amb_cycles;
    expected[1] = PWRUP && (!mode || edges >= 3 + amb_cycles);
    expected[0] = PWRUP && mode;
    seen = {READY, FASTCHG, PRECHG, AMB_SAMPLE, LED_ON, AMB_MODE};
    checks = checks + 1;
    if (seen !== expected) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%0d/%0d/%0d/%0d/%0d mode %b %s at %0t, edge %0d: READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE %b, expected %b",
                 pre_cycles, fast_cycles, ready_cycles, amb_cycles, led_cycles, mode, event_name,
                 $time, edges, seen, expected);
    end
  endfunction

  // CYCLE, CLEAR AND MODE CHECKS
  always @(negedge CLK) compare("cycle");

  always @(PWRUP) begin
    #0.001;
    compare(PWRUP ? "wake-up" : "clear");
  end

  always @(AMB_EN) begin
    #0.001;
    compare("AMB_EN change");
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
        $display("%0d/%0d/%0d/%0d/%0d gated clock ran %0d edges %s, at %0t",
                 pre_cycles, fast_cycles, ready_cycles, amb_cycles, led_cycles,
                 gated_edges - gated_mark, phase, $realtime);
    end
  endfunction

endmodule


module tb_seq;

  localparam int  PULSES = 800;
  localparam int  INSTANCES = 3;
  localparam real HALF_PERIOD = 62.5;   // 8 MHz

  // Start PWRUP high and drop it at 1 ns. The clear is edge-triggered in
  // simulation and would otherwise leave the random power-on state in place.
  logic PWRUP  = 1'b1;
  logic CLK    = 1'b0;
  logic AMB_EN = 1'b0;
  logic READY [INSTANCES];
  logic FASTCHG [INSTANCES];
  logic PRECHG [INSTANCES];
  logic AMB_SAMPLE [INSTANCES];
  logic LED_ON [INSTANCES];
  logic AMB_MODE [INSTANCES];
  int   failures [INSTANCES];
  int   checks [INSTANCES];

  always #(HALF_PERIOD) CLK = ~CLK;

  // SHIPPED COUNTS
  jpt_seq shipped (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[0]), .FASTCHG (FASTCHG[0]), .PRECHG (PRECHG[0]),
    .AMB_SAMPLE (AMB_SAMPLE[0]), .LED_ON (LED_ON[0]), .AMB_MODE (AMB_MODE[0])
  );

  seq_check check_shipped (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[0]), .FASTCHG (FASTCHG[0]), .PRECHG (PRECHG[0]),
    .AMB_SAMPLE (AMB_SAMPLE[0]), .LED_ON (LED_ON[0]), .AMB_MODE (AMB_MODE[0]),
    .gated_clock (shipped.gated_clock),
    .pre_cycles (shipped.PRE_CYCLES), .fast_cycles (shipped.FAST_CYCLES),
    .ready_cycles (shipped.READY_CYCLES), .amb_cycles (shipped.AMB_CYCLES),
    .led_cycles (shipped.LED_CYCLES),
    .failures (failures[0]), .checks (checks[0])
  );

  // BOUNDS OF THE COUNTS
  // The first instance ends the sample with the fast charge and reaches READY
  // sooner in the mode than without it. The second ends the fast charge with
  // READY and gives LED_ON a single count.
  jpt_seq #(
    .PRE_CYCLES (2), .FAST_CYCLES (2), .READY_CYCLES (5), .AMB_CYCLES (2), .LED_CYCLES (1)
  ) equal_windows (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[1]), .FASTCHG (FASTCHG[1]), .PRECHG (PRECHG[1]),
    .AMB_SAMPLE (AMB_SAMPLE[1]), .LED_ON (LED_ON[1]), .AMB_MODE (AMB_MODE[1])
  );

  seq_check check_equal_windows (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[1]), .FASTCHG (FASTCHG[1]), .PRECHG (PRECHG[1]),
    .AMB_SAMPLE (AMB_SAMPLE[1]), .LED_ON (LED_ON[1]), .AMB_MODE (AMB_MODE[1]),
    .gated_clock (equal_windows.gated_clock),
    .pre_cycles (equal_windows.PRE_CYCLES), .fast_cycles (equal_windows.FAST_CYCLES),
    .ready_cycles (equal_windows.READY_CYCLES), .amb_cycles (equal_windows.AMB_CYCLES),
    .led_cycles (equal_windows.LED_CYCLES),
    .failures (failures[1]), .checks (checks[1])
  );

  jpt_seq #(
    .PRE_CYCLES (3), .FAST_CYCLES (6), .READY_CYCLES (6), .AMB_CYCLES (9), .LED_CYCLES (1)
  ) ready_at_fast (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[2]), .FASTCHG (FASTCHG[2]), .PRECHG (PRECHG[2]),
    .AMB_SAMPLE (AMB_SAMPLE[2]), .LED_ON (LED_ON[2]), .AMB_MODE (AMB_MODE[2])
  );

  seq_check check_ready_at_fast (
    .PWRUP (PWRUP), .CLK (CLK), .AMB_EN (AMB_EN),
    .READY (READY[2]), .FASTCHG (FASTCHG[2]), .PRECHG (PRECHG[2]),
    .AMB_SAMPLE (AMB_SAMPLE[2]), .LED_ON (LED_ON[2]), .AMB_MODE (AMB_MODE[2]),
    .gated_clock (ready_at_fast.gated_clock),
    .pre_cycles (ready_at_fast.PRE_CYCLES), .fast_cycles (ready_at_fast.FAST_CYCLES),
    .ready_cycles (ready_at_fast.READY_CYCLES), .amb_cycles (ready_at_fast.AMB_CYCLES),
    .led_cycles (ready_at_fast.LED_CYCLES),
    .failures (failures[2]), .checks (checks[2])
  );

  // COVERAGE OF THE SHIPPED INSTANCE
  // Windows are taken from the reference model's edge count, because the
  // outputs have already cleared when a PWRUP fall is classified. Changes of
  // AMB_EN while awake are binned by edge count and CLK level, up to the edge
  // of READY.
  localparam int WINDOWS = 6;

  int wake_phase [2][2];           // [mode][CLK level]
  int clear_window [2][WINDOWS];   // [mode][window]
  int change_phase [2][int];       // [mode][2 * edges + CLK level]
  int changes_asleep = 0;

  initial
    for (int mode = 0; mode < 2; mode++) begin
      wake_phase[mode] = '{0, 0};
      for (int index = 0; index < WINDOWS; index++) clear_window[mode][index] = 0;
    end

  function automatic int window(int edges, bit mode);
    if (edges < 2 + shipped.PRE_CYCLES) return 0;
    if (edges < 2 + shipped.FAST_CYCLES) return 1;
    if (!mode) return edges < 2 + shipped.READY_CYCLES ? 2 : 5;
    if (edges < 2 + shipped.AMB_CYCLES) return 2;
    if (edges < 3 + shipped.AMB_CYCLES) return 3;
    if (edges < 3 + shipped.AMB_CYCLES + shipped.LED_CYCLES) return 4;
    return 5;
  endfunction

  function automatic int phases(bit mode);
    return 2 * (3 + (mode ? shipped.AMB_CYCLES + 1 + shipped.LED_CYCLES : shipped.READY_CYCLES));
  endfunction

  always @(posedge PWRUP) #0.001 wake_phase[check_shipped.mode][CLK]++;

  always @(negedge PWRUP) clear_window[check_shipped.mode][window(check_shipped.edges, check_shipped.mode)]++;

  always @(AMB_EN)
    if (!PWRUP) changes_asleep++;
    else begin
      int bin;
      bin = 2 * check_shipped.edges + int'(CLK);
      if (bin >= phases(check_shipped.mode)) bin = phases(check_shipped.mode) - 2 + int'(CLK);
      change_phase[check_shipped.mode][bin] = change_phase[check_shipped.mode][bin] + 1;
    end

  function automatic bit covered();
    for (int mode = 0; mode < 2; mode++) begin
      if (wake_phase[mode][0] == 0 || wake_phase[mode][1] == 0) return 1'b0;
      for (int index = 0; index < WINDOWS; index++)
        if (clear_window[mode][index] == 0 && (mode == 1 || !(index inside {3, 4}))) return 1'b0;
      for (int index = 0; index < phases(1'(mode)); index++)
        if (!change_phase[mode].exists(index)) return 1'b0;
    end
    return changes_asleep > 0;
  endfunction

  // STIMULUS
  int unsigned     seed = 32'h2545_f491;
  longint unsigned now_ps = 0;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic int unsigned pick(int unsigned low, int unsigned high);
    return low + next_random() % (high - low + 1);
  endfunction

  // Every PWRUP and AMB_EN edge keeps at least 2 ps from a CLK edge, so the
  // bench never races the zero-delay model.
  task automatic wait_ps(int unsigned low, int unsigned high);
    longint unsigned step;
    longint unsigned phase;

    step  = 64'(pick(low, high));
    phase = (now_ps + step) % 62500;
    if (phase < 2) step += 2;
    if (phase > 62498) step += 3;
    now_ps += step;
    #(real'(step) / 1000.0);
  endtask

  // AMB_EN toggles at random on the way, never within 10 ns of the end, so it
  // keeps clear of the next PWRUP edge.
  task automatic hold(int unsigned low, int unsigned high);
    int unsigned left;
    int unsigned step;

    left = pick(low, high);
    while (left > 0) begin
      step = pick(5_000, 300_000);
      if (step > left) step = left;
      wait_ps(step, step);
      left -= step;
      if (left >= 10_000 && next_random() % 2 == 0) AMB_EN = ~AMB_EN;
    end
  endtask

  // One pulse in eight ends near the precharge window, one in eight during the
  // count without the mode, one in four near the end of the sample or in the
  // wait for READY in the mode, and the rest after READY in either mode. A
  // change of AMB_EN lands a few ps to 2 ns before or after one PWRUP edge in
  // four.
  task automatic change_before_edge();
    if (next_random() % 4 == 0) begin
      AMB_EN = ~AMB_EN;
      wait_ps(2, 2_000);
    end
  endtask

  task automatic change_after_edge();
    if (next_random() % 4 == 0) begin
      wait_ps(2, 2_000);
      AMB_EN = ~AMB_EN;
    end
  endtask

  initial begin
    wait_ps(1000, 1000);
    PWRUP = 1'b0;
    repeat (PULSES) begin
      hold(10_000, 1_000_000);
      change_before_edge();
      PWRUP = 1'b1;
      change_after_edge();
      case (next_random() % 8)
        0:       hold(10_000, 400_000);
        1:       hold(400_000, 1_900_000);
        2:       hold(1_900_000, 2_500_000);
        3:       hold(2_500_000, 3_700_000);
        default: hold(3_700_000, 5_000_000);
      endcase
      change_before_edge();
      PWRUP = 1'b0;
      change_after_edge();
    end
    wait_ps(1_000_000, 1_000_000);

    $display("shipped counts = %0d/%0d/%0d/%0d/%0d", shipped.PRE_CYCLES, shipped.FAST_CYCLES,
             shipped.READY_CYCLES, shipped.AMB_CYCLES, shipped.LED_CYCLES);
    for (int mode = 0; mode < 2; mode++) begin
      int reached;
      reached = 0;
      for (int index = 0; index < phases(1'(mode)); index++)
        if (change_phase[mode].exists(index)) reached++;
      $display("mode %0d: wake-ups in high and low CLK phase = %0d, %0d", mode,
               wake_phase[mode][1], wake_phase[mode][0]);
      $display("mode %0d: clears in precharge, fast charge, count or sample, hold, LED, READY = %0d, %0d, %0d, %0d, %0d, %0d",
               mode, clear_window[mode][0], clear_window[mode][1], clear_window[mode][2],
               clear_window[mode][3], clear_window[mode][4], clear_window[mode][5]);
      $display("mode %0d: AMB_EN changes while awake in %0d of %0d clock phases", mode, reached,
               phases(1'(mode)));
    end
    $display("AMB_EN changes while powered down = %0d", changes_asleep);
    $display("checks = %0d", checks[0] + checks[1] + checks[2]);
    if (checks[0] == 0 || checks[1] == 0 || checks[2] == 0) $fatal(1, "no checks were made");
    if (!covered()) $fatal(1, "the stimulus missed a mode, a phase or a window");
    $display("failures = %0d", failures[0] + failures[1] + failures[2]);
    $finish;
  end

endmodule
