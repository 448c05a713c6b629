* power: code 0001 loaded in power-down, then release and entry
* Written by python3 -m pewter_steer.power --write; do not edit by hand.
.include $ROOT/build/logic/phase_logic.spice
.include $ROOT/circuits/phase_shifter.spice

* Supplies, and IREF from a supply of its own
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}
virefs   irefs    0  {vdd}
iiref    irefs    iref  dc 100u

* PD and the logic inputs with 50 ps edges through 100 ohm
vpds     pds      0  pwl(0n {vddd} 200n {vddd} 200.05n 0 350n 0 350.05n {vddd})
rpd      pds      pd  100
vclk     clk_s    0  pulse(0 {vddd} 10n 0.05n 0.05n 4.95n 10n)
rclk     clk_s    clk      100
vrst_n   rst_n_s  0  pwl(0n 0 3n 0 3.05n {vddd})
rrst_n   rst_n_s  rst_n    100
vload    load_s   0  pwl(0n 0 97n 0 97.05n {vddd} 102n {vddd} 102.05n 0)
rload    load_s   load     100
vcode3   code3_s  0  {0*vddd}
rcode3   code3_s  code3    100
vcode2   code2_s  0  {0*vddd}
rcode2   code2_s  code2    100
vcode1   code1_s  0  {0*vddd}
rcode1   code1_s  code1    100
vcode0   code0_s  0  {1*vddd}
rcode0   code0_s  code0    100

* Logic as kit cells, clocked through power-down
xlogic   clk rst_n load pd code3 code2 code1 code0 steer2 steer1 steer0 sign_i sign_q vddd 0 phase_logic

* Static trim, no RF input
vtrim0   trim0   0  {0*vddd}
vtrim1   trim1   0  {0*vddd}
vtrim2   trim2   0  {0*vddd}
vtrim3   trim3   0  {0*vddd}
vtrim4   trim4   0  {0*vddd}
rsrcp    rfin_p   0  50
rsrcn    rfin_n   0  50
xdut vdd vddd 0 rfin_p rfin_n rfout_p rfout_n iref pd steer0 steer1 steer2 sign_i sign_q trim0 trim1 trim2 trim3 trim4 phase_shifter
cloadp   rfout_p  0  50f
cloadn   rfout_n  0  50f

.control
save i(vdd) i(vddd) i(virefs) v(vdd) v(iref) v(steer0) v(steer1) v(steer2) v(sign_i) v(sign_q) v(pd) v(rfout_n) v(rfout_p) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vddd) v(xdut.ndac) v(xdut.nfol) v(xdut.sign_in) v(xdut.sign_ip) v(xdut.sign_qn) v(xdut.sign_qp) v(xdut.sin) v(xdut.sip) v(xdut.sqn) v(xdut.sqp) v(xdut.steer_i0) v(xdut.steer_i1) v(xdut.steer_i2) v(xdut.steer_q0) v(xdut.steer_q1) v(xdut.steer_q2) v(xdut.trim_n0) v(xdut.trim_n1) v(xdut.trim_n2) v(xdut.trim_n3) v(xdut.trim_n4) v(xdut.trim_p0) v(xdut.trim_p1) v(xdut.trim_p2) v(xdut.trim_p3) v(xdut.trim_p4) v(xdut.vbase) v(xdut.xbias.act) v(xdut.xbias.drvd) v(xdut.xbias.feed) v(xdut.xbias.foot_sw) v(xdut.xbias.hold) v(xdut.xbias.latch_a) v(xdut.xbias.latch_b) v(xdut.xbias.mcas) v(xdut.xbias.pdh) v(xdut.xbias.pdn) v(xdut.xbias.pgate) v(xdut.xbias.rep_foot) v(xdut.xbias.rep_mid) v(xdut.xbias.xsgi.steer_n) v(xdut.xbias.xsgi.steer_p) v(xdut.xbias.xsgi.tail) v(xdut.xbias.xsgi.tail_sw) v(xdut.xbias.xsgq.steer_n) v(xdut.xbias.xsgq.steer_p) v(xdut.xbias.xsgq.tail) v(xdut.xbias.xsgq.tail_sw) v(xdut.xcore.tail_i) v(xdut.xcore.tail_q) v(xdut.xcore.vcf) v(xdut.xcore.xdac_g0) v(xdut.xcore.xdac_g1) v(xdut.xcore.xdac_g2) v(xdut.xcore.xdac_si0) v(xdut.xcore.xdac_si1) v(xdut.xcore.xdac_si2) v(xdut.xcore.xdac_sq0) v(xdut.xcore.xdac_sq1) v(xdut.xcore.xdac_sq2) v(xdut.xcore.xvi_en) v(xdut.xcore.xvi_ep) v(xdut.xcore.xvi_fn) v(xdut.xcore.xvi_fp) v(xdut.xcore.xvi_tn0) v(xdut.xcore.xvi_tn1) v(xdut.xcore.xvi_tn2) v(xdut.xcore.xvi_tn3) v(xdut.xcore.xvi_tn4) v(xdut.xcore.xvi_tp0) v(xdut.xcore.xvi_tp1) v(xdut.xcore.xvi_tp2) v(xdut.xcore.xvi_tp3) v(xdut.xcore.xvi_tp4) v(xdut.xcore.xvi_xn) v(xdut.xcore.xvi_xp) v(xdut.xcore.xvq_en) v(xdut.xcore.xvq_ep) v(xdut.xcore.xvq_fn) v(xdut.xcore.xvq_fp) v(xdut.xcore.xvq_tn0) v(xdut.xcore.xvq_tn1) v(xdut.xcore.xvq_tn2) v(xdut.xcore.xvq_tn3) v(xdut.xcore.xvq_tn4) v(xdut.xcore.xvq_tna) v(xdut.xcore.xvq_tnb) v(xdut.xcore.xvq_tp0) v(xdut.xcore.xvq_tp1) v(xdut.xcore.xvq_tp2) v(xdut.xcore.xvq_tp3) v(xdut.xcore.xvq_tp4) v(xdut.xcore.xvq_tpa) v(xdut.xcore.xvq_tpb) v(xdut.xcore.xvq_xn) v(xdut.xcore.xvq_xp) v(xdut.xgi0.b) v(xdut.xgi0.net1) v(xdut.xgi1.b) v(xdut.xgi1.net1) v(xdut.xgi2.b) v(xdut.xgi2.net1) v(xdut.xgq0.net1) v(xdut.xgq1.net1) v(xdut.xgq2.net1) v(xdut.xsip.net1) v(xdut.xsqp.net1) @q.xdut.xcore.xvi_xqfp.qnpn13g2[ic] @q.xdut.xcore.xvi_xqfn.qnpn13g2[ic] @q.xdut.xcore.xvi_xqlp.qnpn13g2[ic] @q.xdut.xcore.xvi_xqln.qnpn13g2[ic] @q.xdut.xcore.xvi_xq1.qnpn13g2[ic] @q.xdut.xcore.xvi_xq2.qnpn13g2[ic] @q.xdut.xcore.xvi_xq3.qnpn13g2[ic] @q.xdut.xcore.xvi_xq4.qnpn13g2[ic] @q.xdut.xcore.xvq_xqfp.qnpn13g2[ic] @q.xdut.xcore.xvq_xqfn.qnpn13g2[ic] @q.xdut.xcore.xvq_xqlp.qnpn13g2[ic] @q.xdut.xcore.xvq_xqln.qnpn13g2[ic] @q.xdut.xcore.xvq_xq1.qnpn13g2[ic] @q.xdut.xcore.xvq_xq2.qnpn13g2[ic] @q.xdut.xcore.xvq_xq3.qnpn13g2[ic] @q.xdut.xcore.xvq_xq4.qnpn13g2[ic] @q.xdut.xbias.xqf.qnpn13g2[ic] @q.xdut.xbias.xql.qnpn13g2[ic]
tran 0.1n 450n 0 0.1n
* The simulator's own time points, not a linearized grid, which would
* miss the clock gate's current spikes and short voltage peaks
set wr_vecnames
set wr_singlescale
wrdata power.txt i(vdd) i(vddd) i(virefs) v(vdd) v(iref) v(steer0) v(steer1) v(steer2) v(sign_i) v(sign_q) v(pd) v(rfout_n) v(rfout_p) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vddd) v(xdut.ndac) v(xdut.nfol) v(xdut.sign_in) v(xdut.sign_ip) v(xdut.sign_qn) v(xdut.sign_qp) v(xdut.sin) v(xdut.sip) v(xdut.sqn) v(xdut.sqp) v(xdut.steer_i0) v(xdut.steer_i1) v(xdut.steer_i2) v(xdut.steer_q0) v(xdut.steer_q1) v(xdut.steer_q2) v(xdut.trim_n0) v(xdut.trim_n1) v(xdut.trim_n2) v(xdut.trim_n3) v(xdut.trim_n4) v(xdut.trim_p0) v(xdut.trim_p1) v(xdut.trim_p2) v(xdut.trim_p3) v(xdut.trim_p4) v(xdut.vbase) v(xdut.xbias.act) v(xdut.xbias.drvd) v(xdut.xbias.feed) v(xdut.xbias.foot_sw) v(xdut.xbias.hold) v(xdut.xbias.latch_a) v(xdut.xbias.latch_b) v(xdut.xbias.mcas) v(xdut.xbias.pdh) v(xdut.xbias.pdn) v(xdut.xbias.pgate) v(xdut.xbias.rep_foot) v(xdut.xbias.rep_mid) v(xdut.xbias.xsgi.steer_n) v(xdut.xbias.xsgi.steer_p) v(xdut.xbias.xsgi.tail) v(xdut.xbias.xsgi.tail_sw) v(xdut.xbias.xsgq.steer_n) v(xdut.xbias.xsgq.steer_p) v(xdut.xbias.xsgq.tail) v(xdut.xbias.xsgq.tail_sw) v(xdut.xcore.tail_i) v(xdut.xcore.tail_q) v(xdut.xcore.vcf) v(xdut.xcore.xdac_g0) v(xdut.xcore.xdac_g1) v(xdut.xcore.xdac_g2) v(xdut.xcore.xdac_si0) v(xdut.xcore.xdac_si1) v(xdut.xcore.xdac_si2) v(xdut.xcore.xdac_sq0) v(xdut.xcore.xdac_sq1) v(xdut.xcore.xdac_sq2) v(xdut.xcore.xvi_en) v(xdut.xcore.xvi_ep) v(xdut.xcore.xvi_fn) v(xdut.xcore.xvi_fp) v(xdut.xcore.xvi_tn0) v(xdut.xcore.xvi_tn1) v(xdut.xcore.xvi_tn2) v(xdut.xcore.xvi_tn3) v(xdut.xcore.xvi_tn4) v(xdut.xcore.xvi_tp0) v(xdut.xcore.xvi_tp1) v(xdut.xcore.xvi_tp2) v(xdut.xcore.xvi_tp3) v(xdut.xcore.xvi_tp4) v(xdut.xcore.xvi_xn) v(xdut.xcore.xvi_xp) v(xdut.xcore.xvq_en) v(xdut.xcore.xvq_ep) v(xdut.xcore.xvq_fn) v(xdut.xcore.xvq_fp) v(xdut.xcore.xvq_tn0) v(xdut.xcore.xvq_tn1) v(xdut.xcore.xvq_tn2) v(xdut.xcore.xvq_tn3) v(xdut.xcore.xvq_tn4) v(xdut.xcore.xvq_tna) v(xdut.xcore.xvq_tnb) v(xdut.xcore.xvq_tp0) v(xdut.xcore.xvq_tp1) v(xdut.xcore.xvq_tp2) v(xdut.xcore.xvq_tp3) v(xdut.xcore.xvq_tp4) v(xdut.xcore.xvq_tpa) v(xdut.xcore.xvq_tpb) v(xdut.xcore.xvq_xn) v(xdut.xcore.xvq_xp) v(xdut.xgi0.b) v(xdut.xgi0.net1) v(xdut.xgi1.b) v(xdut.xgi1.net1) v(xdut.xgi2.b) v(xdut.xgi2.net1) v(xdut.xgq0.net1) v(xdut.xgq1.net1) v(xdut.xgq2.net1) v(xdut.xsip.net1) v(xdut.xsqp.net1) @q.xdut.xcore.xvi_xqfp.qnpn13g2[ic] @q.xdut.xcore.xvi_xqfn.qnpn13g2[ic] @q.xdut.xcore.xvi_xqlp.qnpn13g2[ic] @q.xdut.xcore.xvi_xqln.qnpn13g2[ic] @q.xdut.xcore.xvi_xq1.qnpn13g2[ic] @q.xdut.xcore.xvi_xq2.qnpn13g2[ic] @q.xdut.xcore.xvi_xq3.qnpn13g2[ic] @q.xdut.xcore.xvi_xq4.qnpn13g2[ic] @q.xdut.xcore.xvq_xqfp.qnpn13g2[ic] @q.xdut.xcore.xvq_xqfn.qnpn13g2[ic] @q.xdut.xcore.xvq_xqlp.qnpn13g2[ic] @q.xdut.xcore.xvq_xqln.qnpn13g2[ic] @q.xdut.xcore.xvq_xq1.qnpn13g2[ic] @q.xdut.xcore.xvq_xq2.qnpn13g2[ic] @q.xdut.xcore.xvq_xq3.qnpn13g2[ic] @q.xdut.xcore.xvq_xq4.qnpn13g2[ic] @q.xdut.xbias.xqf.qnpn13g2[ic] @q.xdut.xbias.xql.qnpn13g2[ic]
meas tran idle_vdd avg i(vdd) from=152.5n to=192.5n
meas tran idle_vddd avg i(vddd) from=152.5n to=192.5n
.endc
.end
