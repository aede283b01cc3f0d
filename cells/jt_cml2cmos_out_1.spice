* jt_cml2cmos_out_1 CML-to-CMOS converter, CMOS output cell: Y is high when P is above N
.subckt jt_cml2cmos_out_1 P N Y VDD VSS

* LOADS of the collectors of jt_cml2cmos_1, in the n-well
XRP VDD P VDD rppd w=0.5u l=4.5u b=0 m=1
XRN VDD N VDD rppd w=0.5u l=4.5u b=0 m=1

* PAIR on a resistive tail, PMOS mirror from the N side
XM1 D N S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM2 X P S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XRT S VSS VSS rhigh w=0.5u l=2.7u b=0 m=1
XM3 D D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM4 X D VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1

* OUTPUT INVERTER
XM5 Y X VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XM6 Y X VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
.ends jt_cml2cmos_out_1
