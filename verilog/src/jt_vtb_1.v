// VEE-traced buffer: Y follows A, and YN is its complement.
module jt_vtb_1 (
    input  A,
    input  AN,
    output Y,
    output YN
);

  assign Y  = A;
  assign YN = ~A;

endmodule
