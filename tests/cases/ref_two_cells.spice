* jt_ref_1 as a netlist parser case, with a second cell after it
.subckt jt_ref_1 VCS VBB VMB VCC VEE
X0 net_1 VEE VEE rhigh l=8u w=0.5u b=0
XQ3 VCS b VEE VEE npn13g2 nx=1
XQ6 VMB VMB e6 VEE npn13g2 nx=8
XM1 p p VCC VCC sg13_lv_pmos w=4u l=1u
.ends
.subckt jt_vtb_1 A AN Y YN VCS VCC VEE
XQ7 Y d VEE VEE npn13g2 nx=2
.ends
