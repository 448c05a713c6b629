* core_op2.sp   cell operating point probe
.include models.spice
.include ../../../circuits/gilbert_vga.spice
.options method=gear reltol=1e-4
vdd   vcf  0 2.3
ifol  0    nfol 50u
xfol  nfol nfol 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
vip ip 0 1.85
vin in 0 1.85
vsp sp 0 2.2
vsn sn 0 1.9
vop op 0 2.2
von on 0 2.2
it tail 0 4m
vt0  t0  0 0
vt1  t1  0 0
vt2  t2  0 0
vt3  t3  0 0
vt4  t4  0 1.3
xv vcf 0 ip in sp sn op on tail nfol t0 t1 t2 t3 t4 0 0 gilbert_vga
.control
op
print v(tail) v(nfol) i(vdd)
.endc
.end
