* a cell of two single-finger units and a three-finger switch
.subckt leg d g s vss
xs1 d g mid vss sg13_lv_nmos w=3u l=0.13u ng=3
xu1 mid g s vss sg13_hv_nmos w=2u l=1u ng=1
xu2 mid g s vss sg13_hv_nmos w=2u l=1u ng=1
.ends leg
.subckt top d g s vss
x1 d g s vss leg
.ends top
