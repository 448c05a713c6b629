* sink_margin_units.sp   three DAC units on forced drains
.include models.spice
.param vd0=0.5 vd1=0.5 vd2=0.5

.subckt dac vss ndac g0 g1 g2
xu01 g0 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu15 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
xu41 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
.ends dac

.subckt core vss ndac g0 g1 g2
xdac vss ndac g0 g1 g2 dac
.ends core

.subckt top vss ndac g0 g1 g2
xcore vss ndac g0 g1 g2 core
.ends top

xdut 0 ndac g0 g1 g2 top
vgate ndac 0 0.9
vd0   g0   0 {vd0}
vd1   g1   0 {vd1}
vd2   g2   0 {vd2}

.control
op
.include sink_margin.ctl
.endc
.end
