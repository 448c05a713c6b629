* two levels of subcircuits around two npn13G2
.subckt pair c b e t
xq1 c b e 0 npn13G2 Nx=2
xq2 e b tail 0 npn13G2
+ Nx=1
.ends pair
.subckt top a b
x1 a b mid t pair
.ends top
