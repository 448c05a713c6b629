* core_op.sp   core operating point probe
.include models.spice
.include ../../../circuits/core.spice
.options method=gear reltol=1e-4
.param vbase=1.85 s0=0 s1=0 s2=1 sb0=1 sb1=1 sb2=0 si=0 sq=0
vdd   vdd  0 {vdd}
iref  0    ndac 100u
xref  ndac ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
ifol  0    nfol 50u
xfol  nfol nfol 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
vip ip 0 {vbase}
vin in 0 {vbase}
vqp qp 0 {vbase}
vqn qn 0 {vbase}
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
xcore vdd 0 ip in qp qn outp outn nfol ndac
+ steer0 steer1 steer2 steerb0 steerb1 steerb2 sip sin sqp sqn
+ trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 core
.control
op
print v(xcore.tail_i) v(xcore.tail_q) v(ndac) v(nfol) i(vdd)
.endc
.end
