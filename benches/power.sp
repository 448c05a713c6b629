* power: code 0001 through power-down, release and entry
* Written by python3 -m pewter_steer.power --write; do not edit by hand.
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/phase_shifter.spice

* Supplies, and IREF from a supply of its own
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}
virefs   irefs    0  {vdd}
iiref    irefs    iref  dc 100u

* PD with 50 ps edges through 100 ohm
vpds     pds      0  pwl(0 {vddd} 200n {vddd} 200.05n 0 500n 0 500.05n {vddd})
rpd      pds      pd  100

* Static code and trim, no RF input
vsteer0  steer0  0  {0*vddd}
vsteer1  steer1  0  {1*vddd}
vsteer2  steer2  0  {1*vddd}
vsign_i  sign_i  0  {0*vddd}
vsign_q  sign_q  0  {0*vddd}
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
save i(vdd) i(vddd) i(virefs) v(vdd) v(iref) v(rfout_n) v(rfout_p) v(xdut.vbase) v(xdut.xbias.rep_foot) v(xdut.xbias.rep_mid) v(xdut.xcore.vcf) v(xdut.xcore.xvi.en) v(xdut.xcore.xvi.ep) v(xdut.xcore.xvi.fn) v(xdut.xcore.xvi.fp) v(xdut.xcore.xvi.xn) v(xdut.xcore.xvi.xp) v(xdut.xcore.xvq.en) v(xdut.xcore.xvq.ep) v(xdut.xcore.xvq.fn) v(xdut.xcore.xvq.fp) v(xdut.xcore.xvq.xn) v(xdut.xcore.xvq.xp) @q.xdut.xcore.xvi.xqfp.qnpn13g2[ic] @q.xdut.xcore.xvi.xqfn.qnpn13g2[ic] @q.xdut.xcore.xvi.xqlp.qnpn13g2[ic] @q.xdut.xcore.xvi.xqln.qnpn13g2[ic] @q.xdut.xcore.xvi.xq1.qnpn13g2[ic] @q.xdut.xcore.xvi.xq2.qnpn13g2[ic] @q.xdut.xcore.xvi.xq3.qnpn13g2[ic] @q.xdut.xcore.xvi.xq4.qnpn13g2[ic] @q.xdut.xcore.xvq.xqfp.qnpn13g2[ic] @q.xdut.xcore.xvq.xqfn.qnpn13g2[ic] @q.xdut.xcore.xvq.xqlp.qnpn13g2[ic] @q.xdut.xcore.xvq.xqln.qnpn13g2[ic] @q.xdut.xcore.xvq.xq1.qnpn13g2[ic] @q.xdut.xcore.xvq.xq2.qnpn13g2[ic] @q.xdut.xcore.xvq.xq3.qnpn13g2[ic] @q.xdut.xcore.xvq.xq4.qnpn13g2[ic] @q.xdut.xbias.xqf.qnpn13g2[ic] @q.xdut.xbias.xql.qnpn13g2[ic]
tran 0.1n 650n 0 0.1n
linearize
set wr_vecnames
set wr_singlescale
wrdata power.txt i(vdd) i(vddd) i(virefs) v(vdd) v(iref) v(rfout_n) v(rfout_p) v(xdut.vbase) v(xdut.xbias.rep_foot) v(xdut.xbias.rep_mid) v(xdut.xcore.vcf) v(xdut.xcore.xvi.en) v(xdut.xcore.xvi.ep) v(xdut.xcore.xvi.fn) v(xdut.xcore.xvi.fp) v(xdut.xcore.xvi.xn) v(xdut.xcore.xvi.xp) v(xdut.xcore.xvq.en) v(xdut.xcore.xvq.ep) v(xdut.xcore.xvq.fn) v(xdut.xcore.xvq.fp) v(xdut.xcore.xvq.xn) v(xdut.xcore.xvq.xp) @q.xdut.xcore.xvi.xqfp.qnpn13g2[ic] @q.xdut.xcore.xvi.xqfn.qnpn13g2[ic] @q.xdut.xcore.xvi.xqlp.qnpn13g2[ic] @q.xdut.xcore.xvi.xqln.qnpn13g2[ic] @q.xdut.xcore.xvi.xq1.qnpn13g2[ic] @q.xdut.xcore.xvi.xq2.qnpn13g2[ic] @q.xdut.xcore.xvi.xq3.qnpn13g2[ic] @q.xdut.xcore.xvi.xq4.qnpn13g2[ic] @q.xdut.xcore.xvq.xqfp.qnpn13g2[ic] @q.xdut.xcore.xvq.xqfn.qnpn13g2[ic] @q.xdut.xcore.xvq.xqlp.qnpn13g2[ic] @q.xdut.xcore.xvq.xqln.qnpn13g2[ic] @q.xdut.xcore.xvq.xq1.qnpn13g2[ic] @q.xdut.xcore.xvq.xq2.qnpn13g2[ic] @q.xdut.xcore.xvq.xq3.qnpn13g2[ic] @q.xdut.xcore.xvq.xq4.qnpn13g2[ic] @q.xdut.xbias.xqf.qnpn13g2[ic] @q.xdut.xbias.xql.qnpn13g2[ic]
meas tran idle_vdd avg i(vdd) from=150n to=195n
.endc
.end
