`timescale 1ns / 1ps

module tb_seq_reset;

  logic PWRUP;                   // unknown until the supply is up
  logic AMB_EN;
  logic CLK = 1'b0;
  wire  READY;
  wire  FASTCHG;
  wire  PRECHG;
  wire  AMB_SAMPLE;
  wire  LED_ON;
  wire  AMB_MODE;

  int   unknowns = 0;
  int   samples  = 0;
  bit   sampling = 1'b0;
  bit   saw_ready = 1'b0;
  bit   saw_fast_fall = 1'b0;
  bit   saw_pre_fall = 1'b0;
  bit   saw_sample_fall = 1'b0;
  bit   saw_led_rise = 1'b0;

  always #62.5 CLK = ~CLK;

  jpt_seq dut (
    .PWRUP      (PWRUP),
    .CLK        (CLK),
    .AMB_EN     (AMB_EN),
    .READY      (READY),
    .FASTCHG    (FASTCHG),
    .PRECHG     (PRECHG),
    .AMB_SAMPLE (AMB_SAMPLE),
    .LED_ON     (LED_ON),
    .AMB_MODE   (AMB_MODE)
  );

  // SAMPLING
  task automatic sample();
    samples = samples + 1;
    // Each output is tested on its own because Icarus 13 reports any
    // concatenation of nets as unknown.
    if ($isunknown(READY) || $isunknown(FASTCHG) || $isunknown(PRECHG) ||
        $isunknown(AMB_SAMPLE) || $isunknown(LED_ON) || $isunknown(AMB_MODE)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("unknown output at %0t: PWRUP %b AMB_EN %b READY %b FASTCHG %b PRECHG %b AMB_SAMPLE %b LED_ON %b AMB_MODE %b",
                 $realtime, PWRUP, AMB_EN, READY, FASTCHG, PRECHG, AMB_SAMPLE, LED_ON, AMB_MODE);
    end
  endtask

  always #1 if (sampling) sample();

  always @(READY or FASTCHG or PRECHG or AMB_SAMPLE or LED_ON or AMB_MODE) if (sampling) sample();

  always @(posedge READY) saw_ready = 1'b1;

  always @(negedge FASTCHG) if (PWRUP === 1'b1) saw_fast_fall = 1'b1;

  always @(negedge PRECHG) if (PWRUP === 1'b1) saw_pre_fall = 1'b1;

  always @(negedge AMB_SAMPLE) if (PWRUP === 1'b1) saw_sample_fall = 1'b1;

  always @(posedge LED_ON) if (AMB_MODE === 1'b1) saw_led_rise = 1'b1;

  // WAKE-UPS
  // Without the mode, the first starts in a high phase of CLK and the second
  // in a low phase. The third ends during the count and the fourth in the
  // precharge window. With the mode, the fifth and sixth reach READY in
  // either phase, with AMB_EN dropped during the sixth, and the seventh ends
  // in the wait for LED_ON.
  initial begin
    #20 PWRUP = 1'b0;
    AMB_EN = 1'b0;
`ifdef CLOCK_GATE_START
    // The latch in the clock-gate cell has no reset, and the held clock keeps it
    // closed while PWRUP is low. The kit's model leaves it unknown, and a flop
    // whose reset is released under an unknown clock turns unknown. Silicon
    // powers the latch up at 0 or 1, so the routed netlist runs from each value,
    // loaded through the cell's own pins while PWRUP is low.
    #10 force dut.clock_gate.CLK = 1'b0;
    force dut.clock_gate.GATE = `CLOCK_GATE_START;
    #5 release dut.clock_gate.CLK;
    release dut.clock_gate.GATE;
`endif
    repeat (4) @(posedge CLK);
    sampling = 1'b1;

    #510.3  PWRUP = 1'b1;
    #3000   PWRUP = 1'b0;
    #350.1  PWRUP = 1'b1;
    #3000   PWRUP = 1'b0;
    #300.7  PWRUP = 1'b1;
    #1200.4 PWRUP = 1'b0;
    #300    PWRUP = 1'b1;
    #200.3  PWRUP = 1'b0;
    #100    AMB_EN = 1'b1;
    #410.3  PWRUP = 1'b1;
    #4500   PWRUP = 1'b0;
    #397.9  PWRUP = 1'b1;
    #1000.2 AMB_EN = 1'b0;
    #3500   PWRUP = 1'b0;
    #100    AMB_EN = 1'b1;
    #200.7  PWRUP = 1'b1;
    #3000.4 PWRUP = 1'b0;
    #1000;

    $display("samples = %0d", samples);
    if (unknowns == 0 && (samples == 0 || !saw_ready || !saw_fast_fall || !saw_pre_fall ||
                          !saw_sample_fall || !saw_led_rise))
      $fatal(1, "the wake-up was not exercised");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
