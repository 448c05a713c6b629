* contributors_cells.spice   cells netlist in the form signoff writes, extracted core
* core
.subckt core vdd vss ip in outp outn nfol ndac steer0 sip sin trim0
X0 tail_i steer0 xdac_si0 vss sg13_lv_nmos ad=2e-11 pd=1e-4 as=2e-11 ps=1e-4 w=0.000105 l=0.13u pre_layout=0 ng=10
X1 xvi_tp0 xvi_ep vss rppd l=0.69u w=3u b=0
X2 xvi_fp nfol vss vss sg13_hv_nmos ad=1.9e-11 pd=1e-4 as=2e-11 ps=1e-4 w=0.0001 l=0.5u pre_layout=0 ng=20
X3 vss nfol xvi_fn vss sg13_hv_nmos ad=1.9e-11 pd=1e-4 as=2e-11 ps=1e-4 w=0.0001 l=0.5u pre_layout=0 ng=20
X4 xdac_g0 ndac vss vss sg13_hv_nmos ad=1e-11 pd=6e-05 as=1e-11 ps=6e-05 w=3e-05 l=1u pre_layout=0 ng=1
X5 xdac_si0 steer0 xdac_g0 vss sg13_lv_nmos ad=2e-11 pd=1e-4 as=2e-11 ps=1e-4 w=0.000105 l=0.13u pre_layout=0 ng=10
X6 xvi_tn0 xvi_en vss rppd l=0.69u w=3u b=0
X7 xvi_tp0 trim0 xvi_tn0 vss sg13_lv_nmos ad=3e-12 pd=2e-05 as=3e-12 ps=2e-05 w=8e-06 l=0.13u pre_layout=0 ng=1
X8 net_n61_5_195_785 xvi_en vss rppd l=0.69u w=3u b=0
X9 net_n66_3_196_065 xvi_ep vss rppd l=0.69u w=3u b=0
X10 net_n61_5_195_785 vss net_n66_3_196_065 vss sg13_lv_nmos ad=3e-12 pd=2e-05 as=3e-12 ps=2e-05 w=8e-06 l=0.13u pre_layout=0 ng=1
X11 xvi_ep tail_i vss rppd l=0.5u w=22.3u b=0
X12 xvi_en tail_i vss rppd l=0.5u w=22.3u b=0 mm_ok=1
X13 vdd outp vss rppd l=2.8u w=8u b=0
X14 vdd outn vss rppd l=2.8u w=8u b=0
X15 vdd vcf vss rppd l=2.05u w=8u b=0
X16 vcf vss cap_cmim l=22u w=22u
Xvi_xq1 outn sip xvi_xp vss npn13g2 nx=4
Xvi_xq2 outp sin xvi_xp vss npn13g2 nx=4
Xvi_xq3 outn sin xvi_xn vss npn13g2 nx=4
Xvi_xq4 outp sip xvi_xn vss npn13g2 nx=4
Xvi_xqfp vcf ip xvi_fp vss npn13g2 nx=1
Xvi_xqfn vcf in xvi_fn vss npn13g2 nx=1
Xvi_xqlp xvi_xp xvi_fp xvi_ep vss npn13g2 nx=4
Xvi_xqln xvi_xn xvi_fn xvi_en vss npn13g2 nx=4
Cw0 in ip 3.86918e-15
Cw1 outp vss 1.2e-15
Rfloat0 net_1_5_316_76 0 1e15
.ends core

* qaf
.subckt qaf rfin_p rfin_n ip in vbase vss
xcin_p rfin_p inp cap_cmim w=20u l=20u
xl1    inp ip inductor l=650p
xr1    ip in vss rppd w=2u l=0.9u b=0      ; 151 ohm
xrb_p  vbase inp vss rppd
+      w=1u l=8u b=0
.ends qaf

* bias
.subckt bias vdd vss iref ndac foot=1.75k
.param half={foot/2}
xmref ndac ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xqf   iref iref ndac vss npn13G2 nx=1
xwire iref ndac vss wires
.ends bias

* wires
.subckt wires a b vss
xc_a a vss cparasitic c=8f
.ends wires

* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1
