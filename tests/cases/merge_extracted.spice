* top, extracted by Magic
.subckt top d g s vss
X0 d g x1_mid vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=0.13u
X1 x1_mid g d vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u
X2 d g x1_mid vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=0.13u
X3 x1_mid g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X4 x1_mid g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X5 vss vss vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
Cw0 d vss 1.5e-15
.ends top
