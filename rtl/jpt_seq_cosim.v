// Vector wrapper of jpt_seq for the d_cosim model.
module jpt_seq_cosim (
  input  wire [1:0] IN,   // {PWRUP, CLK}
  output wire [1:0] OUT   // {READY, FASTCHG}
);

  jpt_seq sequencer (
    .PWRUP   (IN[1]),
    .CLK     (IN[0]),
    .READY   (OUT[1]),
    .FASTCHG (OUT[0])
  );

endmodule
