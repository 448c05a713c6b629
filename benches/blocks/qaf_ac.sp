qaf_ac: quadrature all-pass filter with follower loads, AC
.include models.spice
* ==============================================================================
* qaf_ac.sp   QAF from a 100 ohm source into follower loads
* ==============================================================================
.include ../../../circuits/inductor.spice
.include ../../../circuits/qaf.spice
.include ../../../circuits/wires.spice

* ------------------------------------------------------------------------------
* Source and supplies
* ------------------------------------------------------------------------------
vsrc_p   src_p   0      dc 0  ac 0.5
vsrc_n   src_n   0      dc 0  ac 0.5 180
rsrc_p   src_p   rfin_p 50
rsrc_n   src_n   rfin_n 50

vbase    vbase   0      {vdd-0.3}
vfollow  vcf     0      2.1
* lower collectors near the quad emitters
vlower   vcl     0      {vdd-1.0}

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
xqaf     rfin_p rfin_n ip in qp qn vbase 0 qaf
xwires   rfin_p rfin_n ip in qp qn outp outn vbase ndac nfol sip sin sqp sqn 0 wires

* Wire-load nodes with no DC path, tied down so the operating point exists
* at 105 C
rtie_ndac  ndac  0  1meg
rtie_nfol  nfol  0  1meg
rtie_outp  outp  0  1meg
rtie_outn  outn  0  1meg

* ------------------------------------------------------------------------------
* Followers, 1 mA each
* ------------------------------------------------------------------------------
xfol_ip  vcf  ip   eip  0  npn13G2 Nx=1
xfol_in  vcf  in   ein  0  npn13G2 Nx=1
xfol_qp  vcf  qp   eqp  0  npn13G2 Nx=1
xfol_qn  vcf  qn   eqn  0  npn13G2 Nx=1
ifol_ip  eip  0    1m
ifol_in  ein  0    1m
ifol_qp  eqp  0    1m
ifol_qn  eqn  0    1m

* ------------------------------------------------------------------------------
* Lower pairs of the I and Q cells
* ------------------------------------------------------------------------------
xlow_ip  vcl  eip  sip  0  npn13G2 Nx=4
xlow_in  vcl  ein  sin  0  npn13G2 Nx=4
xlow_qp  vcl  eqp  sqp  0  npn13G2 Nx=4
xlow_qn  vcl  eqn  sqn  0  npn13G2 Nx=4
rdeg_ip  sip  tail_i  8.8
rdeg_in  sin  tail_i  8.8
rdeg_qp  sqp  tail_q  8.8
rdeg_qn  sqn  tail_q  8.8
itail_i  tail_i  0  4m
itail_q  tail_q  0  4m

.control
set units=degrees

* ------------------------------------------------------------------------------
* Load states
* ------------------------------------------------------------------------------
* 45deg has 4 mA in each tail, off has none, 0deg puts the whole 8 mA in the
* I cell so the I and Q followers see their most different loads.
foreach state 45deg off 0deg
  strcmp is_off $state off
  strcmp is_zero $state 0deg
  if $is_off = 0
    alter itail_i dc=0
    alter itail_q dc=0
  end
  if $is_zero = 0
    alter itail_i dc=8m
    alter itail_q dc=0
  end
  echo "load state $state"

  op
  print v(vbase)-v(ip) v(vbase)-v(qp) v(vbase)-v(in) v(vbase)-v(qn)

  ac lin 21 23e9 25e9
  let vin    = v(rfin_p)-v(rfin_n)
  let vi     = v(ip)-v(in)
  let vq     = v(qp)-v(qn)
  * With 1 V behind 100 ohm, S11 is 2 vin - 1.
  let s11db  = db(2*vin-1)
  let gi     = db(vi/vin)
  let gq     = db(vq/vin)
  let dgain  = gi-gq
  let dphase = ph(vi/vq)
  meas ac s11_23     find s11db  at=23e9
  meas ac s11_24     find s11db  at=24e9
  meas ac s11_25     find s11db  at=25e9
  meas ac dphase_23  find dphase at=23e9
  meas ac dphase_24  find dphase at=24e9
  meas ac dphase_25  find dphase at=25e9
  meas ac gain_i_24  find gi     at=24e9
  meas ac gain_q_24  find gq     at=24e9
  meas ac dgain_24   find dgain  at=24e9
end
.endc
.end
