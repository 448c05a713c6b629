* core_ac.sp   core states and trim at 24 GHz, ideal drive
.include models.spice
.include ../../../circuits/core.spice

.options method=gear reltol=1e-4 rshunt=1e10

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* vbase is found in .control by a bounded replica loop that puts the full tail at vtail.
.param vbase=1.9   vtail=0.35
.param s0=1 s1=1 s2=1 sb0=0 sb1=0 sb2=0 si=0 sq=0
.param t0=0 t1=0 t2=0 t3=0 t4=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
iref  0    ndac 100u
xref  ndac ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
ifol  0    nfol 50u
xfol  nfol nfol 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u

* ------------------------------------------------------------------------------
* Quadrature drive, Q leads I by 90 degrees
* ------------------------------------------------------------------------------
vip ip 0 dc {vbase} ac 0.5 0
vin in 0 dc {vbase} ac 0.5 180
vqp qp 0 dc {vbase} ac 0.5 90
vqn qn 0 dc {vbase} ac 0.5 270

* ------------------------------------------------------------------------------
* Control levels
* ------------------------------------------------------------------------------
vs0  steer0  0 {s0*vddd}
vs1  steer1  0 {s1*vddd}
vs2  steer2  0 {s2*vddd}
vsb0 steerb0 0 {sb0*vddd}
vsb1 steerb1 0 {sb1*vddd}
vsb2 steerb2 0 {sb2*vddd}
vsip sip 0 {vdd-0.4-0.3*si}
vsin sin 0 {vdd-0.7+0.3*si}
vsqp sqp 0 {vdd-0.4-0.3*sq}
vsqn sqn 0 {vdd-0.7+0.3*sq}
vt0  trim0  0 {t0*vddd}
vt1  trim1  0 {t1*vddd}
vt2  trim2  0 {t2*vddd}
vt3  trim3  0 {t3*vddd}
vt4  trim4  0 {t4*vddd}
vtb0 trimb0 0 {(1-t0)*vddd}
vtb1 trimb1 0 {(1-t1)*vddd}
vtb2 trimb2 0 {(1-t2)*vddd}
vtb3 trimb3 0 {(1-t3)*vddd}
vtb4 trimb4 0 {(1-t4)*vddd}

* ------------------------------------------------------------------------------
* Core and loads
* ------------------------------------------------------------------------------
xcore vdd 0 ip in qp qn outp outn nfol ndac
+ steer0 steer1 steer2 steerb0 steerb1 steerb2 sip sin sqp sqn
+ trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 core
cop outp 0 50f
con outn 0 50f

.control
set noaskquit

* replica loop, state 0, full tail to vtail
let vb = 1.9
let n = 0
while n < 6
  alterparam vbase = $&vb
  reset
  op
  let vb = vb + 0.35 - v(xcore.tail_i)
  let n = n + 1
end
alterparam vbase = $&vb
reset
op
let vt = v(xcore.tail_i)
echo "vbase_v $&vb tail_i_v $&vt"
setplot const

* states: steer2..0, sign_i, sign_q
compose st2 values 1 1 1 0 0 0 1 1 1 1 1 0 0 0 1 1
compose st1 values 1 1 0 0 0 0 0 1 1 1 0 0 0 0 0 1
compose st0 values 1 0 0 1 0 1 0 0 1 0 0 1 0 1 0 0
compose sgi values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose sgq values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
let ph = vector(16)
let gn = vector(16)
let idd = vector(16)
let vcemax = vector(16)
let k = 0
while k < 16
  let a2 = st2[k]
  let a1 = st1[k]
  let a0 = st0[k]
  let b2 = 1 - st2[k]
  let b1 = 1 - st1[k]
  let b0 = 1 - st0[k]
  let ai = sgi[k]
  let aq = sgq[k]
  alterparam s2 = $&a2
  alterparam s1 = $&a1
  alterparam s0 = $&a0
  alterparam sb2 = $&b2
  alterparam sb1 = $&b1
  alterparam sb0 = $&b0
  alterparam si = $&ai
  alterparam sq = $&aq
  reset
  op
  let ik = -i(vdd) * 1000
  let vl = vector(16)
  let vl[0] = v(xcore.vcf) - v(xcore.xvi.fp)
  let vl[1] = v(xcore.vcf) - v(xcore.xvi.fn)
  let vl[2] = v(xcore.xvi.xp) - v(xcore.xvi.ep)
  let vl[3] = v(xcore.xvi.xn) - v(xcore.xvi.en)
  let vl[4] = v(outp) - v(xcore.xvi.xp)
  let vl[5] = v(outn) - v(xcore.xvi.xp)
  let vl[6] = v(outp) - v(xcore.xvi.xn)
  let vl[7] = v(outn) - v(xcore.xvi.xn)
  let vl[8] = v(xcore.vcf) - v(xcore.xvq.fp)
  let vl[9] = v(xcore.vcf) - v(xcore.xvq.fn)
  let vl[10] = v(xcore.xvq.xp) - v(xcore.xvq.ep)
  let vl[11] = v(xcore.xvq.xn) - v(xcore.xvq.en)
  let vl[12] = v(outp) - v(xcore.xvq.xp)
  let vl[13] = v(outn) - v(xcore.xvq.xp)
  let vl[14] = v(outp) - v(xcore.xvq.xn)
  let vl[15] = v(outn) - v(xcore.xvq.xn)
  let vm = maximum(vl)
  let vti = v(xcore.tail_i)
  let vtq = v(xcore.tail_q)
  set s_ik = $&ik
  set s_vm = $&vm
  set s_ti = $&vti
  set s_tq = $&vtq
  ac lin 1 24e9 24e9
  let p = cph(v(outp) - v(outn)) * 180 / pi
  let g = db(v(outp) - v(outn))
  set s_p = $&p
  set s_g = $&g
  echo "state $&k phase_deg $s_p gain_db $s_g idd_ma $s_ik vce_max_v $s_vm tail_i $s_ti tail_q $s_tq"
  setplot const
  let ph[k] = $s_p
  let gn[k] = $s_g
  let idd[k] = $s_ik
  let vcemax[k] = $s_vm
  setplot const
  let k = k + 1
end

* phase error against code 0
let err = vector(16)
let sq = 0
let k = 1
while k < 16
  let pe = ph[k] - ph[0] - 22.5 * k
  let pe = pe - 360 * floor((pe + 180) / 360)
  let err[k] = pe
  let sq = sq + pe * pe
  let k = k + 1
end
let rms = sqrt(sq / 15)
let gavg = mean(gn)
let gerr = sqrt(mean((gn - gavg) * (gn - gavg)))
let imax = maximum(idd)
let vmax = maximum(vcemax)
print err
echo "rms_phase_error_deg $&rms"
echo "average_gain_db $&gavg rms_gain_spread_db $&gerr"
echo "supply_current_ma $&imax vce_max_v $&vmax"
.endc
.end
