* top, extracted by Magic
.subckt top d g s vss
X0 d g x1_mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.1p ps=1u w=1u l=0.13u
X1 x1_mid g d vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.7p ps=4u w=1u l=0.13u
X2 d g x1_mid vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.1p ps=1u w=1u l=0.13u

Cw0 d vss 1.5e-15
.ends top
