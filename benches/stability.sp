* stability: the macro as a 100 ohm differential two-port, and a small step
* Written by python3 -m pewter_steer.stability --write; do not edit by hand.
.include $ROOT/circuits/phase_shifter.spice

* Supplies and reference
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}
virefs   irefs    0  {vdd}
iiref    irefs    iref  dc 100u
vpd      pd       0  0

* Port 1, 50 ohm a side, with the step for the transient
v1p      s1p      0  dc 0 ac 0 0 pwl(0 0 0.1n 0 0.105n 0.005)
v1n      s1n      0  dc 0 ac 0 180 pwl(0 0 0.1n 0 0.105n -0.005)
r1p      s1p      rfin_p  50
r1n      s1n      rfin_n  50

* Port 2 through coupling capacitors, because the output sits near VDD
c2p      rfout_p  o2p  100p
c2n      rfout_n  o2n  100p
r2p      o2p      s2p  50
r2n      o2n      s2n  50
v2p      s2p      0  dc 0 ac 0 0
v2n      s2n      0  dc 0 ac 0 180
cloadp   rfout_p  0  50f
cloadn   rfout_n  0  50f

* Macro, trim code 0
xdut vdd vddd 0 rfin_p rfin_n rfout_p rfout_n iref pd steer0 steer1 steer2 sign_i sign_q trim0 trim1 trim2 trim3 trim4 phase_shifter
vsteer0  steer0  0  0
vsteer1  steer1  0  0
vsteer2  steer2  0  0
vsign_i  sign_i  0  0
vsign_q  sign_q  0  0
vtrim0   trim0   0  0
vtrim1   trim1   0  0
vtrim2   trim2   0  0
vtrim3   trim3   0  0
vtrim4   trim4   0  0

.control
set wr_vecnames
set wr_singlescale
let high = @vddd[dc]
alter vsteer0 dc = $&high
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state00.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state00.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state01.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state01.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state02.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state02.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state03.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state03.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state04.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state04.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state05.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state05.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state06.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state06.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state07.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state07.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state08.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state08.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state09.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state09.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state10.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state10.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state11.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state11.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state12.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state12.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state13.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state13.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state14.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state14.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
ac dec 40 1g 300g
wrdata port1_state15.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = $&high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac dec 40 1g 300g
wrdata port2_state15.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = $&high
alter vsteer1 dc = $&high
alter vsteer2 dc = $&high
alter vsign_i dc = 0
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
options method=trap xmu=0.4
tran 0.5p 1.2n 0 0.5p
linearize v(rfout_p) v(rfout_n)
wrdata step_state00.txt v(rfout_p) v(rfout_n)
destroy all
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsign_i dc = $&high
alter vsign_q dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
options method=trap xmu=0.4
tran 0.5p 1.2n 0 0.5p
linearize v(rfout_p) v(rfout_n)
wrdata step_state04.txt v(rfout_p) v(rfout_n)
destroy all
.endc
.end
