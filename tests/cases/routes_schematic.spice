* a follower-fed pair used twice, with a load and a supply capacitor
.subckt pair vcc vss bp bn op tail
xqf vcc bp fp vss npn13G2 Nx=1
xqp op fp ep vss npn13G2 Nx=2
xq1a op bn ep vss npn13G2 Nx=1
xq1b op bn ep vss npn13G2 Nx=1
xre ep tail vss rppd w=2u l=1u b=0
xrt ep tp vss rppd w=1u l=1u b=0
xsw tp bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair
.subckt core vdd vss ip in outp tail_a tail_b
xrl vdd outp vss rppd w=4u l=2u b=0
xcc vdd vss cap_cmim w=10u l=10u
xa vdd vss ip in outp tail_a pair
xb vdd vss in ip outp tail_b pair
.ends core
