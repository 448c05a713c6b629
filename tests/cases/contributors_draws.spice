* contributors_draws.spice   one kit device of each kind between ports of its own
* core
.subckt core vss vdd xvi_fp xvq_fn xvi_ep xvq_ep xvq_en tail_q xvi_en xvi_tn0 outp vcf xdac_g0 ndac
Xa vdd vdd xvi_fp vss npn13G2 nx=1
Xb xvq_ep tail_q vss rppd w=2u l=0.5u b=0
Xc vdd vdd xvi_ep vss npn13G2 nx=4
Xd xvi_en xvi_tn0 vss rppd w=3u l=0.69u b=0
Xe vdd outp vss rppd w=8u l=2.8u b=0
Xf vcf vss cap_cmim w=22u l=22u
Xg xdac_g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
Xh vdd vdd xvq_fn vss npn13G2 nx=1
Xi xvq_en tail_q vss rppd w=2u l=0.5u b=0
.ends core
