* core, extracted by Magic, fingers joined by pewter_steer.merge
.subckt core vdd vss ip in outp tail_a tail_b
X0 vdd outp vss rppd l=2u w=4u b=0
X1 vdd vss cap_cmim l=10u w=10u
Xa_xqf vdd ip xa_fp vss npn13g2 nx=1
Xa_xqp outp xa_fp xa_ep vss npn13g2 nx=2
Xa_xq1a outp in xa_ep vss npn13g2 nx=1
Xa_xq1b outp in xa_ep vss npn13g2 nx=1
X2 tail_a xa_ep vss rppd l=1u w=2u b=0
X3 xa_ep xa_tp vss rppd l=1u w=1u b=0
X4 vss in xa_tp vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1e-06 l=0.13u ng=1
Xb_xqf vdd in xb_fp vss npn13g2 nx=1
Xb_xqp outp xb_fp xb_ep vss npn13g2 nx=2
Xb_xq1a outp ip xb_ep vss npn13g2 nx=1
Xb_xq1b outp ip xb_ep vss npn13g2 nx=1
X5 xb_ep tail_b vss rppd l=1u w=2u b=0
X6 net_n1_2_3 xb_ep vss rppd l=1u w=1u b=0
X7 net_n1_2_3 ip vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1e-06 l=0.13u ng=1
Cw0 xa_ep vss 2.5e-15
Cw1 ip in 1.1e-15
Cw2 xb_fp vdd 0.8e-15
.ends core
