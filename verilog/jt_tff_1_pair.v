// Two abutted LSG toggle flip-flops, each toggling on its own rising CLK.
module jt_tff_1_pair (
    input  CLK0,
    input  CLKN0,
    output Q0,
    output QN0,
    input  CLK1,
    input  CLKN1,
    output Q1,
    output QN1
);

  reg state0;
  reg state1;

  initial begin
    state0 = 1'b0;
    state1 = 1'b0;
  end

  always @(posedge CLK0) state0 <= ~state0;
  always @(posedge CLK1) state1 <= ~state1;

  assign Q0  = state0;
  assign QN0 = ~state0;
  assign Q1  = state1;
  assign QN1 = ~state1;

endmodule
