// Capture register of the four converter outputs of the counter, clocked by READ.
module jatrace_block (
    input  [3:0] P,
    input  [3:0] N,
    input        READ,
    input        RESET_B,
    output [3:0] COUNT
);

  wire [3:0] bits;

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : slice
      jt_cml2cmos_out_1 converter (.P(P[i]), .N(N[i]), .Y(bits[i]));
      sg13g2_dfrbp_1 capture (.D(bits[i]), .CLK(READ), .RESET_B(RESET_B), .Q(COUNT[i]), .Q_N());
    end
  endgenerate

endmodule
