// LCML 3-input OR/NOR: Y is A | B | C, and YN is its complement.
module jt_or3_1 (
    input  A,
    input  B,
    input  C,
    output Y,
    output YN
);

  assign Y  = A | B | C;
  assign YN = ~Y;

endmodule
