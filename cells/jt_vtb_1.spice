* jt_vtb_1 VEE-traced buffer, the clock driver
.subckt jt_vtb_1 A AN Y YN VCS VMB VCC VEE

* INPUT PAIR AND TAIL, A high steers I1 into the YN string
XQ1 XN A T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 X AN T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 T VCS E1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 E1 VEE VEE rppd w=0.5u l=1.7u b=0 m=1

* OUTPUT STRINGS, R2 sets the swing and R3 the high level
XR2 VCC X VEE rppd w=0.5u l=1.85u b=0 m=1
XR3A X Y1 VEE rppd w=0.5u l=8u b=0 m=1
XR3B Y1 Y2 VEE rppd w=0.5u l=8u b=0 m=1
XR3C Y2 Y3 VEE rppd w=0.5u l=8u b=0 m=1
XR3D Y3 Y4 VEE rppd w=0.5u l=8u b=0 m=1
XR3E Y4 Y VEE rppd w=0.5u l=2.1u b=0 m=1
XC1 Y X cap_cmim w=24.735u l=5.66u m=1
XR6 VCC XN VEE rppd w=0.5u l=1.85u b=0 m=1
XR7A XN YN1 VEE rppd w=0.5u l=8u b=0 m=1
XR7B YN1 YN2 VEE rppd w=0.5u l=8u b=0 m=1
XR7C YN2 YN3 VEE rppd w=0.5u l=8u b=0 m=1
XR7D YN3 YN4 VEE rppd w=0.5u l=8u b=0 m=1
XR7E YN4 YN VEE rppd w=0.5u l=2.1u b=0 m=1
XC2 YN XN cap_cmim w=24.735u l=5.66u m=1

* MIRRORS, biased from VMB of jt_ref_1 over one 8 um rppd piece each
XQ7 Y VMB E7 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRE7 E7 VEE VEE rppd w=0.5u l=8u b=0 m=1
XQ8 YN VMB E8 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRE8 E8 VEE VEE rppd w=0.5u l=8u b=0 m=1
.ends jt_vtb_1
