* core_ac.sp   core states and trim at 24 GHz, ideal drive
.include models.spice
.include ../../../circuits/gilbert_vga.spice
.include ../../../circuits/dac.spice
.include ../../../circuits/core.spice

.options method=gear reltol=1e-4
.nodeset v(ndac)=0.8 v(nfol)=0.85 v(xcore.vcf)=2.2 v(outp)=2.1 v(outn)=2.1
.nodeset v(xcore.tail_i)=0.4 v(xcore.tail_q)=0.4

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
* The base level starts at 2.2 V and is moved in .control by a bounded
* replica loop that puts the full tail at 0.35 V.
vip ip 0 dc 2.2 ac 0.5 0
vin in 0 dc 2.2 ac 0.5 180
vqp qp 0 dc 2.2 ac 0.5 90
vqn qn 0 dc 2.2 ac 0.5 270

* ------------------------------------------------------------------------------
* Control levels, state 0, trim code 0
* ------------------------------------------------------------------------------
vs0  steer0  0 {vddd}
vs1  steer1  0 {vddd}
vs2  steer2  0 {vddd}
vsb0 steerb0 0 0
vsb1 steerb1 0 0
vsb2 steerb2 0 0
vsip sip 0 {vdd-0.4}
vsin sin 0 {vdd-0.7}
vsqp sqp 0 {vdd-0.4}
vsqn sqn 0 {vdd-0.7}
vt0  trim0  0 0
vt1  trim1  0 0
vt2  trim2  0 0
vt3  trim3  0 0
vt4  trim4  0 0
vtb0 trimb0 0 {vddd}
vtb1 trimb1 0 {vddd}
vtb2 trimb2 0 {vddd}
vtb3 trimb3 0 {vddd}
vtb4 trimb4 0 {vddd}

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
op
let vh = v(steer0)
let vs = v(vdd)
set s_vh = $&vh
set s_vs = $&vs
let vb = v(ip)
let n = 0
while n < 6
  let vb = vb + 0.35 - v(xcore.tail_i)
  set s_vb = $&vb
  alter vip dc = $s_vb
  alter vin dc = $s_vb
  alter vqp dc = $s_vb
  alter vqn dc = $s_vb
  op
  let n = n + 1
end
let vt = v(xcore.tail_i)
echo "vbase_v $s_vb tail_i_v $&vt"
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
  let lv = vector(11)
  let lv[0] = st2[k] * $s_vh
  let lv[1] = st1[k] * $s_vh
  let lv[2] = st0[k] * $s_vh
  let lv[3] = (1 - st2[k]) * $s_vh
  let lv[4] = (1 - st1[k]) * $s_vh
  let lv[5] = (1 - st0[k]) * $s_vh
  let lv[6] = $s_vs - 0.4 - 0.3 * sgi[k]
  let lv[7] = $s_vs - 0.7 + 0.3 * sgi[k]
  let lv[8] = $s_vs - 0.4 - 0.3 * sgq[k]
  let lv[9] = $s_vs - 0.7 + 0.3 * sgq[k]
  alter vs2 dc = lv[0]
  alter vs1 dc = lv[1]
  alter vs0 dc = lv[2]
  alter vsb2 dc = lv[3]
  alter vsb1 dc = lv[4]
  alter vsb0 dc = lv[5]
  alter vsip dc = lv[6]
  alter vsin dc = lv[7]
  alter vsqp dc = lv[8]
  alter vsqn dc = lv[9]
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

* ------------------------------------------------------------------------------
* Trim: I/Q gain ratio from states 0 and 4 at codes -16, 0, +15
* ------------------------------------------------------------------------------
compose codes values -16 0 15
compose bitsm16 values 0 0 0 0 1
compose bits0 values 0 0 0 0 0
compose bitsp15 values 1 1 1 1 0
alter vsip dc = $s_vs - 0.4
alter vsin dc = $s_vs - 0.7
alter vsqp dc = $s_vs - 0.4
alter vsqn dc = $s_vs - 0.7
let m = 0
while m < 3
  let c = codes[m]
  let bits = bits0
  if m = 0
    let bits = bitsm16
  end
  if m = 2
    let bits = bitsp15
  end
  let tv = bits * $s_vh
  let tb = (1 - bits) * $s_vh
  alter vt0 dc = tv[0]
  alter vt1 dc = tv[1]
  alter vt2 dc = tv[2]
  alter vt3 dc = tv[3]
  alter vt4 dc = tv[4]
  alter vtb0 dc = tb[0]
  alter vtb1 dc = tb[1]
  alter vtb2 dc = tb[2]
  alter vtb3 dc = tb[3]
  alter vtb4 dc = tb[4]
  alter vs2 dc = $s_vh
  alter vs1 dc = $s_vh
  alter vs0 dc = $s_vh
  alter vsb2 dc = 0
  alter vsb1 dc = 0
  alter vsb0 dc = 0
  op
  ac lin 1 24e9 24e9
  let gi = db(v(outp) - v(outn))
  let pi0 = cph(v(outp) - v(outn)) * 180 / pi
  set s_gi = $&gi
  set s_pi = $&pi0
  alter vs2 dc = 0
  alter vs1 dc = 0
  alter vs0 dc = 0
  alter vsb2 dc = $s_vh
  alter vsb1 dc = $s_vh
  alter vsb0 dc = $s_vh
  op
  ac lin 1 24e9 24e9
  let gq = db(v(outp) - v(outn))
  let pq0 = cph(v(outp) - v(outn)) * 180 / pi
  let ratio = $s_gi - gq
  let dph = pq0 - $s_pi
  let cc = c
  echo "trim_code $&cc iq_gain_ratio_db $&ratio gain_i_db $s_gi gain_q_db $&gq q_minus_i_phase_deg $&dph"
  setplot const
  let m = m + 1
end
.endc
.end
