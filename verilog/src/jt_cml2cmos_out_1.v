// CMOS output cell of the CML-to-CMOS converter: Y is high while P is above N.
module jt_cml2cmos_out_1 (
    input  P,
    input  N,
    output Y
);

  assign Y = P;

endmodule
