`timescale 1ns / 1ps

module tb_seq_reset;

  logic PWRUP;                   // unknown until the supply is up
  logic CLK = 1'b0;
  wire  READY;
  wire  FASTCHG;

  int   unknowns = 0;
  int   samples  = 0;
  bit   sampling = 1'b0;
  bit   saw_ready = 1'b0;
  bit   saw_fast_fall = 1'b0;

  always #62.5 CLK = ~CLK;

  jpt_seq dut (
    .PWRUP   (PWRUP),
    .CLK     (CLK),
    .READY   (READY),
    .FASTCHG (FASTCHG)
  );

  // SAMPLING
  task automatic sample();
    samples = samples + 1;
    // Each output is tested on its own because Icarus 13 reports any
    // concatenation of nets as unknown.
    if ($isunknown(READY) || $isunknown(FASTCHG)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("unknown output at %0t: PWRUP %b READY %b FASTCHG %b",
                 $realtime, PWRUP, READY, FASTCHG);
    end
  endtask

  always #1 if (sampling) sample();

  always @(READY or FASTCHG) if (sampling) sample();

  always @(posedge READY) saw_ready = 1'b1;

  always @(negedge FASTCHG) if (PWRUP === 1'b1) saw_fast_fall = 1'b1;

  // WAKE-UPS
  // The first starts in a high phase of CLK and the second in a low phase.
  // The third ends before READY.
  initial begin
    #20 PWRUP = 1'b0;
    repeat (4) @(posedge CLK);
    sampling = 1'b1;

    #510.3  PWRUP = 1'b1;
    #5200   PWRUP = 1'b0;
    #400.1  PWRUP = 1'b1;
    #5200   PWRUP = 1'b0;
    #300.7  PWRUP = 1'b1;
    #2000.4 PWRUP = 1'b0;
    #1000;

    $display("samples = %0d", samples);
    if (unknowns == 0 && (samples == 0 || !saw_ready || !saw_fast_fall))
      $fatal(1, "the wake-up was not exercised");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
