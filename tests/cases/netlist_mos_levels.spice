* two levels of subcircuits around three MOS, one rppd and one kit cell
.subckt copy d g s
xm1 d g s 0 sg13_lv_nmos w=20u l=4u ng=2
xm2 g g mid 0 sg13_hv_nmos
+ w=30u l=1u
xr1 mid s 0 rppd w=2u l=17u b=0
.ends copy
.subckt top a b vdd
x1 a b vdd copy
xinv out a vdd 0 sg13g2_inv_1
.ends top
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
