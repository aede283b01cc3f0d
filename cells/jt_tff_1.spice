* jt_tff_1 LSG master-slave toggle flip-flop
.subckt jt_tff_1 CLK CLKN Q QN VCC VEE

* MASTER, transparent while CLK is low
XQ1 MN QN MDE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 M Q MDE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 MN M MHE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 M MN MHE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 MDE CLKN ME VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 MHE CLK ME VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 VCC M VEE rppd w=0.5u l=5.55u b=0 m=1
XR2 VCC MN VEE rppd w=0.5u l=5.55u b=0 m=1
XR3 ME VEE VEE rppd w=0.5u l=4.55u b=0 m=1
XR4 MDE MHE VEE rhigh w=0.5u l=8u b=0 m=1

* SLAVE, transparent while CLK is high
XQ7 QN M SDE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 Q MN SDE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ9 QN Q SHE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ10 Q QN SHE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ11 SDE CLK SE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ12 SHE CLKN SE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR5 VCC Q VEE rppd w=0.5u l=5.55u b=0 m=1
XR6 VCC QN VEE rppd w=0.5u l=5.55u b=0 m=1
XR7 SE VEE VEE rppd w=0.5u l=4.55u b=0 m=1
XR8 SDE SHE VEE rhigh w=0.5u l=8u b=0 m=1
.ends jt_tff_1
