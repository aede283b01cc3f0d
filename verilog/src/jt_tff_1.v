// LSG toggle flip-flop, toggling on each rising edge of CLK with no reset.
module jt_tff_1 (
    input  CLK,
    input  CLKN,
    output Q,
    output QN
);

  reg state;

  initial state = 1'b0;

  always @(posedge CLK) state <= ~state;

  assign Q  = state;
  assign QN = ~state;

endmodule
