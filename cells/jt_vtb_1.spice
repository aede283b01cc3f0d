* jt_vtb_1 VEE-traced buffer, the clock driver
.subckt jt_vtb_1 A AN Y YN VCS VCC VEE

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
XC1 Y X cap_cmim w=28u l=5u m=1
XR6 VCC XN VEE rppd w=0.5u l=1.85u b=0 m=1
XR7A XN YN1 VEE rppd w=0.5u l=8u b=0 m=1
XR7B YN1 YN2 VEE rppd w=0.5u l=8u b=0 m=1
XR7C YN2 YN3 VEE rppd w=0.5u l=8u b=0 m=1
XR7D YN3 YN4 VEE rppd w=0.5u l=8u b=0 m=1
XR7E YN4 YN VEE rppd w=0.5u l=2.1u b=0 m=1
XC2 YN XN cap_cmim w=28u l=5u m=1

* OFFSET, R5 carries I3 = (VCS - Vbe)/R8 below VCC
XR5A VCC R51 VEE rppd w=0.5u l=8u b=0 m=1
XR5B R51 REF VEE rppd w=0.5u l=8u b=0 m=1
XQ4 REF REF D4 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 D4 VCS E5 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR8A E5 R81 VEE rppd w=0.5u l=8u b=0 m=1
XR8B R81 VEE VEE rppd w=0.5u l=6.15u b=0 m=1

* SUPPLY-PROPORTIONAL CURRENT, set by R4 and mirrored twice into the strings
XR4A REF R41 VEE rppd w=0.5u l=8u b=0 m=1
XR4B R41 R42 VEE rppd w=0.5u l=8u b=0 m=1
XR4C R42 R43 VEE rppd w=0.5u l=8u b=0 m=1
XR4D R43 R44 VEE rppd w=0.5u l=8u b=0 m=1
XR4E R44 R45 VEE rppd w=0.5u l=8u b=0 m=1
XR4F R45 R46 VEE rppd w=0.5u l=8u b=0 m=1
XR4G R46 D VEE rppd w=0.5u l=6.6u b=0 m=1
XQ6 D D VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 Y D VEE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ8 YN D VEE VEE npn13G2 Nx=2 le=0.9u we=0.07u
.ends jt_vtb_1
