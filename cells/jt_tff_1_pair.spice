* jt_tff_1_pair two abutted flip-flops for the rc extraction trial
.subckt jt_tff_1_pair CLK0 CLKN0 Q0 QN0 CLK1 CLKN1 Q1 QN1 VCC VEE
X0 CLK0 CLKN0 Q0 QN0 VCC VEE jt_tff_1
X1 CLK1 CLKN1 Q1 QN1 VCC VEE jt_tff_1
.ends jt_tff_1_pair
