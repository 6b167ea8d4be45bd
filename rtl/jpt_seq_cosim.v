// Vector wrapper of jpt_seq for the d_cosim model.
module jpt_seq_cosim (
  input  wire [2:0] IN,   // {PWRUP, CLK, AMB_EN}
  output wire [5:0] OUT   // {READY, FASTCHG, PRECHG, AMB_SAMPLE, LED_ON, AMB_MODE}
);

  jpt_seq sequencer (
    .PWRUP      (IN[2]),
    .CLK        (IN[1]),
    .AMB_EN     (IN[0]),
    .READY      (OUT[5]),
    .FASTCHG    (OUT[4]),
    .PRECHG     (OUT[3]),
    .AMB_SAMPLE (OUT[2]),
    .LED_ON     (OUT[1]),
    .AMB_MODE   (OUT[0])
  );

endmodule
