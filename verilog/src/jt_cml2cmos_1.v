// CML side of the CML-to-CMOS converter: P follows A and N is its complement.
module jt_cml2cmos_1 (
    input  A,
    input  AN,
    output P,
    output N
);

  assign P = A;
  assign N = ~A;

endmodule
