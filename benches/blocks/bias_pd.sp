* bias_pd.sp   bias block power-down, release and sign settling
.include models.spice
.include ../../../circuits/bias.spice
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies and reference
* ==============================================================================
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}
* IREF from its own supply, not from VDD
iref   0 iref 100u

* ==============================================================================
* Logic drive, 1.2 V edges of 50 ps through 100 ohm
* ==============================================================================
vpd    pd_src 0 pwl(0 {vddd} 200n {vddd} 200.05n 0 700n 0 700.05n {vddd})
rpd    pd_src pd 100
vsi    si_src  0 pwl(0 0 450n 0 450.05n {vddd} 550n {vddd} 550.05n 0)
vsib   sib_src 0 pwl(0 {vddd} 450n {vddd} 450.05n 0 550n 0 550.05n {vddd})
rsi    si_src  sign_i  100
rsib   sib_src sign_ib 100
vsq    sign_q  0 0
vsqb   sign_qb 0 {vddd}

* ==============================================================================
* Block
* ==============================================================================
xbias vdd vddd 0 iref pd sign_i sign_ib sign_q sign_qb ndac nfol vbase sip sin sqp sqn bias

* ==============================================================================
* Load model
* ==============================================================================
* DAC units, drains follow the tails: up 2 ns after release, down 10 ns before entry
xdac  tails ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u m=80
vtail tails 0 pwl(0 0 202n 0 204n 0.35 690n 0.35 692n 0)

* four followers, Nx=2 at 1 mA, each on 20 sink units, base through the filter resistor
.subckt follower vbase nfol col
xrb  vbase base 0 rppd w=1u l=8u b=0
cb   base 0 20f
xq   col base emit 0 npn13G2 Nx=2
xsk  emit nfol 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u m=20
ce   emit 0 30f
.ends follower
vcol  col 0 2.0
xf1 vbase nfol col follower
xf2 vbase nfol col follower
xf3 vbase nfol col follower
xf4 vbase nfol col follower

* sign outputs, two quad bases and wiring each
csip sip 0 40f
csin sin 0 40f
csqp sqp 0 40f
csqn sqn 0 40f

.control
save v(xbias.feed) v(iref) v(xbias.drvd) v(iref) v(vdd) v(ndac) v(nfol) v(vbase) v(sip) v(sin) v(sqp) v(sqn) i(vdd) i(vddd) i(vtail) v(iref) i(vcol) v(xbias.pgate) v(xbias.mcas) v(xf1.emit)
tran 20p 900n 0 100p

* power-down currents, before release and after entry
meas tran ivdd_pd1  avg i(vdd)  from=150n to=195n
meas tran ivddd_pd1 avg i(vddd) from=150n to=195n
meas tran ivdd_pd2  avg i(vdd)  from=850n to=895n
meas tran ivddd_pd2 avg i(vddd) from=850n to=895n

* active currents, sign steady
meas tran ivdd_act  avg i(vdd)  from=600n to=680n
meas tran ivddd_act avg i(vddd) from=600n to=680n
meas tran icol_act  avg i(vcol) from=600n to=680n

* levels
meas tran ndac_pd   find v(ndac)  at=195n
meas tran feed_fin find v(xbias.feed) at=680n
meas tran pg_fin find v(xbias.pgate) at=680n
meas tran drvd_fin find v(xbias.drvd) at=680n
meas tran iref_fin find v(iref) at=680n
meas tran ndac_fin  find v(ndac)  at=440n
meas tran ndac_end  find v(ndac)  at=680n
meas tran nfol_fin  find v(nfol)  at=440n
meas tran vbase_pd  find v(vbase) at=195n
meas tran vbase_fin find v(vbase) at=440n
meas tran itail_fin find i(vtail) at=440n
meas tran vdd_val   find v(vdd)   at=680n
meas tran sip_hi    find v(sip)   at=440n
meas tran sin_lo    find v(sin)   at=440n
meas tran sip_lo    find v(sip)   at=540n
meas tran sin_hi    find v(sin)   at=540n
meas tran sqp_hi    find v(sqp)   at=440n
meas tran sqn_lo    find v(sqn)   at=440n
meas tran sip_pd    find v(sip)   at=195n
meas tran emit_fin  find v(xf1.emit) at=680n

* wake-up, last time outside the band before the final point
let err_ndac  = abs(v(ndac)-ndac_fin)/ndac_fin
let err_nfol  = abs(v(nfol)-nfol_fin)/nfol_fin
let err_vbase = abs(v(vbase)-vbase_fin)/vbase_fin
let err_tail  = abs(i(vtail)-itail_fin)/abs(itail_fin)
let err_ndac_mv = abs(v(ndac)-ndac_fin)*1000
meas tran t_ndac  when err_ndac=0.01  cross=last from=200n to=440n
meas tran t_nfol  when err_nfol=0.01  cross=last from=200n to=440n
meas tran t_vbase when err_vbase=0.01 cross=last from=200n to=440n
meas tran t_tail  when err_tail=0.02  cross=last from=200n to=440n
meas tran t_ndac1 when err_ndac_mv=1  cross=last from=200n to=440n
meas tran ndac_kick max v(ndac) from=200n to=260n
meas tran ndac_sign_max max v(ndac) from=450n to=540n
meas tran ndac_sign_min min v(ndac) from=450n to=540n
meas tran itail_sign_max max i(vtail) from=450n to=540n
meas tran itail_sign_min min i(vtail) from=450n to=540n
meas tran t_sign_tail when err_tail=0.01 cross=last from=450n to=540n

* sign settling to 1 percent of the swing
let sw_i = sip_hi-sip_lo
let err_sip = abs(v(sip)-sip_lo)/sw_i
meas tran t_sign_rise when err_sip=0.01 cross=last from=450n to=540n

let pd_ua   = -(ivdd_pd1+ivddd_pd1)*1e6
let pd2_ua  = -(ivdd_pd2+ivddd_pd2)*1e6
let act_ma  = -(ivdd_act)*1e3
let wake_ndac  = (t_ndac-200n)*1e9
let wake_nfol  = (t_nfol-200n)*1e9
let wake_vbase = (t_vbase-200n)*1e9
let wake_tail  = (t_tail-200n)*1e9
let wake_ndac1 = (t_ndac1-200n)*1e9
let sign_ns    = (t_sign_rise-450n)*1e9
let sign_tail_ns = (t_sign_tail-450n)*1e9
let foot_hr    = vdd_val-vbase_fin
let sip_drop   = vdd_val-sip_hi
let sin_drop   = vdd_val-sin_lo
print sign_tail_ns pd_ua pd2_ua act_ma wake_ndac wake_ndac1 wake_nfol wake_vbase wake_tail sign_ns foot_hr sip_drop sin_drop
.endc
.end
