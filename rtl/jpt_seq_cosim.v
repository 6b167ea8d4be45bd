// Vector wrapper of jpt_seq for the d_cosim model.
module jpt_seq_cosim (
  input  wire [1:0] IN,   // {PWRUP, CLK}
  output wire [2:0] OUT   // {READY, FASTCHG, PRECHG}
);

  jpt_seq sequencer (
    .PWRUP   (IN[1]),
    .CLK     (IN[0]),
    .READY   (OUT[2]),
    .FASTCHG (OUT[1]),
    .PRECHG  (OUT[0])
  );

endmodule
