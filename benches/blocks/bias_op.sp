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
print v(ndac) v(xbias.mcas) v(xbias.feed) v(xbias.pgate) v(iref) v(xbias.drvd) i(vtail) i(vdd)
alter vpd dc=1.2
alter vtail dc=0
op
print v(ndac) i(vdd)
.endc
.end
