* lock bench device count case: two levels of our own, one kit cell used twice
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends sg13g2_inv_1

.subckt blk vdd vss i o
xq1 o i e vss npn13G2 Nx=2
xr1 e vss vss rppd w=1u l=2u
xm1 o i vss vss sg13_hv_nmos w=2u
+ l=0.45u ng=2
xi1 o2 o vdd vss sg13g2_inv_1
xi2 o3 o2 vdd vss sg13g2_inv_1
.ends blk

.subckt blk2 vdd vss i o
xa vdd vss i m blk
xb vdd vss m o blk
xc1 o vss cap_cmim w=5u l=5u
.ends blk2
