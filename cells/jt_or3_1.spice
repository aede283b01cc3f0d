* jt_or3_1 LCML 3-input OR/NOR
.subckt jt_or3_1 A B C Y YN VBB VCS VCC VEE

* INPUTS AGAINST VBB, a high input steers the current into YN
XQ1 YN A E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 YN B E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 YN C E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 Y VBB E VEE npn13G2 Nx=1 le=0.9u we=0.07u

* CURRENT SOURCE, 0.25 V over 2.5 kOhm
XQ5 E VCS E5 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR3 E5 VEE VEE rppd w=0.5u l=4.55u b=0 m=1

* LOADS
XR1 VCC Y VEE rppd w=0.5u l=5.55u b=0 m=1
XR2 VCC YN VEE rppd w=0.5u l=5.55u b=0 m=1
.ends jt_or3_1
