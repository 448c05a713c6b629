* ==============================================================================
* gilbert_vga.spice   follower-driven Gilbert cell with degeneration trim
* ==============================================================================

.subckt gilbert_vga vcf vss bp bn sp sn op on tail nfol t0 t1 t2 t3 t4 tx1 tx2

* ------------------------------------------------------------------------------
* Sizes
* ------------------------------------------------------------------------------
* re_w re_l   fixed degeneration, about 8.8 ohm per side
* tr_w tr_l   trim unit half-branch rppd
* ts_w        trim unit switch width
* tc_w tc_l   trim unit emitter capacitor, one a side
.param re_w=22.3u re_l=0.5u
.param tr_w=3u   tr_l=0.69u
.param ts_w=2.5u
.param tc_w=1.5u tc_l=1.5u

* ------------------------------------------------------------------------------
* Emitter followers
* ------------------------------------------------------------------------------
* Nx=1 sits near peak fT at 1 mA and keeps the filter load small.
xqfp vcf bp fp vss npn13G2 Nx=1
xqfn vcf bn fn vss npn13G2 Nx=1

* Follower sinks, 20 fingers of the 50 uA unit per side. They need no
* matching, so each is one device to keep the transient benches fast.
xsp  fp nfol vss vss sg13_hv_nmos w=100u l=0.5u ng=20 as=22p ad=20p ps=118.8u pd=108u

xsn  fn nfol vss vss sg13_hv_nmos w=100u l=0.5u ng=20 as=22p ad=20p ps=118.8u pd=108u

* ------------------------------------------------------------------------------
* Lower pair
* ------------------------------------------------------------------------------
* Nx=4 keeps the ohmic emitter resistance (about 7 ohm) inside the degeneration
* budget while its fT moves little between the weak and full cell currents.
xqlp xp fp ep vss npn13G2 Nx=4
xqln xn fn en vss npn13G2 Nx=4

* Fixed degeneration, carries the DC
xrep ep tail vss rppd w={re_w} l={re_l} b=0
xren en tail vss rppd w={re_w} l={re_l} b=0

* ------------------------------------------------------------------------------
* Degeneration trim
* ------------------------------------------------------------------------------
* Switched emitter-to-emitter branches. They carry signal only, so the switch
* drop sets no DC level. Each branch scales rppd width and switch width
* together, so the switch keeps one share of every branch.
*
* An off switch leaves its capacitance on the emitters, so a bare branch
* turns the cell's phase by about 0.4 deg a code. Each branch therefore has
* an NMOS capacitor from each emitter to its gate line, inverted only while
* the branch is on (about 20 fF a unit, 3 fF off), and a narrow switch. The
* capacitor's channel resistance is part of the balance, so tc_l is tuned,
* not free. Both capacitors hang on one gate line, where their differential
* currents cancel. A capacitor is at most four units (6 um) wide, so that its
* gate poly adds well under an ohm against its 13 ohm at 24 GHz.
xtp0 ep tp0 vss rppd w={1*tr_w} l={tr_l} b=0
xtn0 en tn0 vss rppd w={1*tr_w} l={tr_l} b=0
xts0 tp0 t0 tn0 vss sg13_lv_nmos w={1*ts_w} l=0.13u ng=1 as={1*ts_w*0.34u} ad={1*ts_w*0.34u} ps={2*ts_w+0.68u} pd={2*ts_w+0.68u}
xtcp0 ep t0 ep vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}
xtcn0 en t0 en vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}

xtp1 ep tp1 vss rppd w={2*tr_w} l={tr_l} b=0
xtn1 en tn1 vss rppd w={2*tr_w} l={tr_l} b=0
xts1 tp1 t1 tn1 vss sg13_lv_nmos w={2*ts_w} l=0.13u ng=2 as={2*ts_w*0.34u} ad={2*ts_w*0.34u} ps={4*ts_w+1.36u} pd={4*ts_w+1.36u}
xtcp1 ep t1 ep vss sg13_lv_nmos w={2*tc_w} l={tc_l} ng=1 as={2*tc_w*0.34u} ad={2*tc_w*0.34u} ps={4*tc_w+0.68u} pd={4*tc_w+0.68u}
xtcn1 en t1 en vss sg13_lv_nmos w={2*tc_w} l={tc_l} ng=1 as={2*tc_w*0.34u} ad={2*tc_w*0.34u} ps={4*tc_w+0.68u} pd={4*tc_w+0.68u}

xtp2 ep tp2 vss rppd w={4*tr_w} l={tr_l} b=0
xtn2 en tn2 vss rppd w={4*tr_w} l={tr_l} b=0
xts2 tp2 t2 tn2 vss sg13_lv_nmos w={4*ts_w} l=0.13u ng=4 as={4*ts_w*0.34u} ad={4*ts_w*0.34u} ps={8*ts_w+2.72u} pd={8*ts_w+2.72u}
xtcp2 ep t2 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn2 en t2 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}

xtp3 ep tp3 vss rppd w={8*tr_w} l={tr_l} b=0
xtn3 en tn3 vss rppd w={8*tr_w} l={tr_l} b=0
xts3 tp3 t3 tn3 vss sg13_lv_nmos w={8*ts_w} l=0.13u ng=8 as={8*ts_w*0.34u} ad={8*ts_w*0.34u} ps={16*ts_w+5.44u} pd={16*ts_w+5.44u}
xtcp3a ep t3 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcp3b ep t3 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn3a en t3 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn3b en t3 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}

xtp4 ep tp4 vss rppd w={16*tr_w} l={tr_l} b=0
xtn4 en tn4 vss rppd w={16*tr_w} l={tr_l} b=0
xts4 tp4 t4 tn4 vss sg13_lv_nmos w={16*ts_w} l=0.13u ng=16 as={16*ts_w*0.34u} ad={16*ts_w*0.34u} ps={32*ts_w+10.88u} pd={32*ts_w+10.88u}
xtcp4a ep t4 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcp4b ep t4 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcp4c ep t4 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcp4d ep t4 ep vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn4a en t4 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn4b en t4 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn4c en t4 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}
xtcn4d en t4 en vss sg13_lv_nmos w={4*tc_w} l={tc_l} ng=1 as={4*tc_w*0.34u} ad={4*tc_w*0.34u} ps={8*tc_w+0.68u} pd={8*tc_w+0.68u}

* Offset unit. The I cell ties both gates low, the Q cell drives them from a
* trim bit and its complement so that exactly one is on and code 0 balances.
xtpa ep tpa vss rppd w={1*tr_w} l={tr_l} b=0
xtna en tna vss rppd w={1*tr_w} l={tr_l} b=0
xtsa tpa tx1 tna vss sg13_lv_nmos w={1*ts_w} l=0.13u ng=1 as={1*ts_w*0.34u} ad={1*ts_w*0.34u} ps={2*ts_w+0.68u} pd={2*ts_w+0.68u}
xtcpa ep tx1 ep vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}
xtcna en tx1 en vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}

xtpb ep tpb vss rppd w={1*tr_w} l={tr_l} b=0
xtnb en tnb vss rppd w={1*tr_w} l={tr_l} b=0
xtsb tpb tx2 tnb vss sg13_lv_nmos w={1*ts_w} l=0.13u ng=1 as={1*ts_w*0.34u} ad={1*ts_w*0.34u} ps={2*ts_w+0.68u} pd={2*ts_w+0.68u}
xtcpb ep tx2 ep vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}
xtcnb en tx2 en vss sg13_lv_nmos w={1*tc_w} l={tc_l} ng=1 as={1*tc_w*0.34u} ad={1*tc_w*0.34u} ps={2*tc_w+0.68u} pd={2*tc_w+0.68u}

* ------------------------------------------------------------------------------
* Sign quad
* ------------------------------------------------------------------------------
* Each device is two Nx=2 halves (m=2), drawn as a cross-quad. The four
* emitters in all keep the full-cell current (3.7 mA a device) far under the
* high-injection knee (ikf 9 mA) and drop about 0.1 V across the collector
* resistance, so the on device stays out of quasi-saturation.
xq1 on sp xp vss npn13G2 Nx=2 m=2
xq2 op sn xp vss npn13G2 Nx=2 m=2
xq3 on sn xn vss npn13G2 Nx=2 m=2
xq4 op sp xn vss npn13G2 Nx=2 m=2

* ------------------------------------------------------------------------------
* Follower decoupling
* ------------------------------------------------------------------------------
* Under the followers, so their collectors see an RF ground a few um away
xccf vcf vss cap_cmim w=22u l=22u

.ends gilbert_vga
