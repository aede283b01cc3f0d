* jt_cml2cmos_1 CML-to-CMOS converter, CML side
.subckt jt_cml2cmos_1 A AN P N VCC VEE

* STEERING PAIR, the transistor at VCS is also the current source; A high pulls N down
XQ1 N A E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 P AN E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRE E VEE VEE rppd w=0.5u l=4.55u b=0 m=1
.ends jt_cml2cmos_1
