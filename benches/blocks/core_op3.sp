* core_op3.sp   dac operating point probe
.include models.spice
.include ../../../circuits/dac.spice
.options method=gear reltol=1e-4
iref  0    ndac 100u
xref  ndac ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
vti ti 0 0.35
vtq tq 0 0.35
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 1.3
vb0 b0 0 1.3
vb1 b1 0 1.3
vb2 b2 0 0
xd 0 ndac ti tq s0 s1 s2 b0 b1 b2 dac
.control
op
print v(ndac) i(vti) i(vtq)
.endc
.end
