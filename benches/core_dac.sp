* core_dac: each steering group's share of the tails, core alone
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/core.spice

* Supplies, reference and power-down
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}
virefs   irefs    0  {vdd}
iiref    irefs    iref  dc 100u
vpd      pd       0  0

* Signs 0 and 0, trim code 0
vsi      sign_i   0  0
vsib     sign_ib  0  {vddd}
vsq      sign_q   0  0
vsqb     sign_qb  0  {vddd}
vt0      trim0    0  0
vt1      trim1    0  0
vt2      trim2    0  0
vt3      trim3    0  0
vt4      trim4    0  0
vtb0     trimb0   0  {vddd}
vtb1     trimb1   0  {vddd}
vtb2     trimb2   0  {vddd}
vtb3     trimb3   0  {vddd}
vtb4     trimb4   0  {vddd}

* Steering lines at the logic level, each group chosen by a 0 or 1 V control
vc0      c0       0  0
vc1      c1       0  0
vc2      c2       0  0
bs0      steer0   0  v = v(c0)*v(vddd)
bs1      steer1   0  v = v(c1)*v(vddd)
bs2      steer2   0  v = v(c2)*v(vddd)
bsb0     steerb0  0  v = (1 - v(c0))*v(vddd)
bsb1     steerb1  0  v = (1 - v(c1))*v(vddd)
bsb2     steerb2  0  v = (1 - v(c2))*v(vddd)

* The bias block sets the DAC gate, follower sinks, base level and sign levels
xbias    vdd vddd 0 iref pd sign_i sign_ib sign_q sign_qb ndac nfol vbase sip sin sqp sqn  bias
xcore    vdd 0 vbase vbase vbase vbase outp outn nfol ndac
+        steer0 steer1 steer2 steerb0 steerb1 steerb2 sip sin sqp sqn
+        trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4  core

* One group at a time steered to the I cell, the rest to the Q cell. The tail
* current of a cell is read as the drop across its two fixed degeneration
* resistors, which are equal in both cells, so the share needs no resistance.
* Each op starts a plot of its own (op1 to op3), where its share is kept.
.control
alter vc0 dc = 1
op
let ii = v(xcore.xvi.ep) + v(xcore.xvi.en) - 2*v(xcore.tail_i)
let iq = v(xcore.xvq.ep) + v(xcore.xvq.en) - 2*v(xcore.tail_q)
let share0 = ii/(ii + iq)
alter vc0 dc = 0
alter vc1 dc = 1
op
let ii = v(xcore.xvi.ep) + v(xcore.xvi.en) - 2*v(xcore.tail_i)
let iq = v(xcore.xvq.ep) + v(xcore.xvq.en) - 2*v(xcore.tail_q)
let share1 = ii/(ii + iq)
alter vc1 dc = 0
alter vc2 dc = 1
op
let ii = v(xcore.xvi.ep) + v(xcore.xvi.en) - 2*v(xcore.tail_i)
let iq = v(xcore.xvq.ep) + v(xcore.xvq.en) - 2*v(xcore.tail_q)
let share2 = ii/(ii + iq)
let share0 = op1.share0
let share1 = op2.share1
let error0 = abs(share0*80 - 14)
let error1 = abs(share1*80 - 26)
let error2 = abs(share2*80 - 40)
let worst = error0 + (error1 - error0)*(error1 gt error0)
let share_error_units = worst + (error2 - worst)*(error2 gt worst)
print share0 share1 share2 share_error_units
.endc
.end
