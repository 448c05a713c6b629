* bias_kick.sp   gate-line release kick with the reference diode alone
.include models.spice
.options method=gear reltol=1e-4

* reference diode and 80 DAC units, drains stepped at 100 ns
iref  0 ndac 100u
xmref ndac ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xmdac dtail ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u m=80
vtail dtail 0 pwl(0 0 100n 0 100.2n 0.35)

.control
save v(ndac) i(vtail)
tran 0.1n 300n
meas tran ndac_pd  find v(ndac)  at=99n
meas tran ndac_pk  max  v(ndac)  from=100n to=110n
meas tran ndac_fin find v(ndac)  at=299n
meas tran itail_fin find i(vtail) at=299n
let err_ndac = abs(v(ndac)-ndac_fin)/ndac_fin
let err_tail = abs(i(vtail)-itail_fin)/abs(itail_fin)
meas tran t_ndac when err_ndac=0.01 cross=last from=100n to=299n
meas tran t_tail when err_tail=0.02 cross=last from=100n to=299n
let wake_ndac = (t_ndac-100n)*1e9
let wake_tail = (t_tail-100n)*1e9
print wake_ndac wake_tail
.endc
.end
