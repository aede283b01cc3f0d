* jt_ref_1 reference generator: VCS, VBB and the VTB mirror bias VMB
.subckt jt_ref_1 VCS VBB VMB VCC VEE

* FEED, a PMOS mirror from VCC that carries four times the current of Q1
XM1 P P VCC VCC sg13_lv_pmos w=4u l=1u ng=1 m=1
XM2 VCS P VCC VCC sg13_lv_pmos w=16u l=1u ng=4 m=1
XQ10 P B1 VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u

* START-UP, keeps the mirror conducting while the loop is off
XRSTA P ST1 VEE rhigh w=0.5u l=8u b=0 m=1
XRSTB ST1 ST2 VEE rhigh w=0.5u l=8u b=0 m=1
XRSTC ST2 ST3 VEE rhigh w=0.5u l=8u b=0 m=1
XRSTD ST3 ST4 VEE rhigh w=0.5u l=8u b=0 m=1
XRSTE ST4 ST5 VEE rhigh w=0.5u l=8u b=0 m=1
XRSTF ST5 VEE VEE rhigh w=0.5u l=8u b=0 m=1

* SHUNT BANDGAP, VCS = Vbe(Q3) + R2 (dVbe/RP + Vbe/RC)
XR1 VCS B1 VEE rhigh w=0.5u l=1.7u b=0 m=1
XQ1 B1 B1 VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 B B1 E2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRP E2 VEE VEE rhigh w=0.5u l=5u b=0 m=1
XR2 VCS B VEE rhigh w=0.5u l=4.6u b=0 m=1
XRCA B RC1 VEE rhigh w=0.5u l=8u b=0 m=1
XRCB RC1 RC2 VEE rhigh w=0.5u l=8u b=0 m=1
XRCC RC2 VEE VEE rhigh w=0.5u l=6u b=0 m=1
XQ3 VCS B VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u

* VBB, a VCS-biased current through R11 below VCC; R12 keeps Vce(Q11) under 1.4 V
XR11 VCC VBB VEE rhigh w=0.5u l=1u b=0 m=1
XR12 VBB C11 VEE rhigh w=0.5u l=2.6u b=0 m=1
XQ11 C11 VCS E11 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR13 E11 VEE VEE rhigh w=0.5u l=1.9u b=0 m=1

* VMB, the supply-proportional mirror current of every jt_vtb_1
XR5 VCC REF VEE rppd w=0.5u l=5u b=0 m=1
XR4 REF VMB VEE rppd w=0.5u l=1.4u b=0 m=1
XQ6 VMB VMB E6 VEE npn13G2 Nx=8 le=0.9u we=0.07u
XRE6A E6 VEE VEE rppd w=0.5u l=8u b=0 m=1
XRE6B E6 VEE VEE rppd w=0.5u l=8u b=0 m=1
XRE6C E6 VEE VEE rppd w=0.5u l=8u b=0 m=1
XRE6D E6 VEE VEE rppd w=0.5u l=8u b=0 m=1
XQ5 REF VCS E5 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR8 E5 VEE VEE rppd w=0.5u l=3.6u b=0 m=1
.ends jt_ref_1
