* small: kit cells written by python3 -m pewter_steer.gates from gates_small.v; do not edit by hand.
.subckt small clk rst_n d1 d0 q qb y vdd vss
x_2_ n_0_ d1 d0 vdd vss sg13g2_nand2_1
x_3_ q clk n_0_ rst_n vdd vss sg13g2_dfrbpq_1
x_4_ qb q vdd vss sg13g2_inv_1
x_5_ y d1 vdd vdd vss sg13g2_nor2b_1
.ends small
