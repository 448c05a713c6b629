* bias_op.sp   bias block operating points, active and power-down
.include models.spice
.include ../../../circuits/bias.spice
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}
iref   0 iref 100u
vpd    pd 0 0
vsi    sign_i  0 0
vsib   sign_ib 0 {vddd}
vsq    sign_q  0 0
vsqb   sign_qb 0 {vddd}
xbias vdd vddd 0 iref pd sign_i sign_ib sign_q sign_qb ndac nfol vbase sip sin sqp sqn bias
xdac  tails ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u m=80
vtail tails 0 0.35
.control
op
show n.xbias.xmcas.nsg13_lv_nmos n.xbias.xmc0.nsg13_lv_nmos : ids vgs vds vdss vth
print v(ndac) v(xbias.mcas) v(xbias.feed) v(xbias.pgate) v(iref) v(xbias.drvd) i(vtail) i(vdd)
alter vpd dc=1.2
alter vtail dc=0
op
let ndac_shift_mv = (op1.v(ndac) - v(ndac))*1000
let iref_room_active = op1.v(vdd) - op1.v(iref)
let iref_room_pd = v(vdd) - v(iref)
print v(ndac) i(vdd) ndac_shift_mv iref_room_active iref_room_pd
.endc
.end
