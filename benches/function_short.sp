* function_short: phase codes loaded at 100 MHz through the logic
* Written by python3 -m pewter_steer.function --write; do not edit by hand.
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/phase_shifter.spice

* Supplies and reference
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}
virefs   irefs    0  {vdd}
iiref    irefs    iref  dc 100u
vpd      pd       0  0

* 24 GHz tone through 100 ohm differential
vsrcp    srcp     0  dc 0 ac 0.5 0 sin(0 10m 24g)
vsrcn    srcn     0  dc 0 ac 0.5 180 sin(0 -10m 24g)
rsrcp    srcp     rfin_p  50
rsrcn    srcn     rfin_n  50

* Clock, reset, load and code through 100 ohm
vclk     clks     0  pulse(0 {vddd} 10n 50p 50p 4.95n 10n)
rclk     clks     clk  100
vrst     rsts     0  pwl(0 0 3n 0 3.1n {vddd})
rrst     rsts     rst_n  100
vload    loads    0  pwl(0n 0 17n 0 17.1n {vddd} 22n {vddd} 22.1n 0 37n 0 37.1n {vddd} 42n {vddd} 42.1n 0 57n 0 57.1n {vddd} 62n {vddd} 62.1n 0 77n 0 77.1n {vddd} 82n {vddd} 82.1n 0)
rload    loads    load  100
vcodes0  codes0  0  pwl(0n 0 37.5n {0*vddd} 37.6n {1*vddd} 77.5n {1*vddd} 77.6n {0*vddd})
rcode0   codes0   code0  100
vcodes1  codes1  0  pwl(0n 0 77.5n {0*vddd} 77.6n {1*vddd})
rcode1   codes1   code1  100
vcodes2  codes2  0  pwl(0n 0 37.5n {0*vddd} 37.6n {1*vddd} 77.5n {1*vddd} 77.6n {0*vddd})
rcode2   codes2   code2  100
vcodes3  codes3  0  pwl(0n 0 57.5n {0*vddd} 57.6n {1*vddd})
rcode3   codes3   code3  100

* Logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/phase_logic_cosim.vvp"]
.model tobits adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=20p fall_delay=20p)
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)
abits [clk rst_n load pd code3 code2 code1 code0] [dclk drst dload dpd dcode3 dcode2 dcode1 dcode0] tobits
alogic [dclk drst dload dpd dcode3 dcode2 dcode1 dcode0] [dsteer2 dsteer1 dsteer0 dsign_i dsign_q] logic
aout [dsteer2 dsteer1 dsteer0 dsign_i dsign_q] [steer2 steer1 steer0 sign_i sign_q] toanalog

* Levels for the AC runs, in series with the logic and zero in the transient
vac_steer2  steer2  dut_steer2  0
vac_steer1  steer1  dut_steer1  0
vac_steer0  steer0  dut_steer0  0
vac_sign_i  sign_i  dut_sign_i  0
vac_sign_q  sign_q  dut_sign_q  0

* Macro, trim code 0, 50 fF loads
xdut vdd vddd 0 rfin_p rfin_n rfout_p rfout_n iref pd dut_steer0 dut_steer1 dut_steer2 dut_sign_i dut_sign_q trim0 trim1 trim2 trim3 trim4 phase_shifter
vtrim0   trim0   0  0
vtrim1   trim1   0  0
vtrim2   trim2   0  0
vtrim3   trim3   0  0
vtrim4   trim4   0  0
cloadp   rfout_p  0  50f
cloadn   rfout_n  0  50f

* Gear integration lagged the 24 GHz tone by about 3 deg against AC, so
* this bench integrates with the trapezoidal rule, lightly damped because
* the undamped rule stalled at the fast corner.
.options method=trap xmu=0.4

.control
let high = @vddd[dc]
save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(steer2) v(steer1) v(steer0) v(sign_i) v(sign_q)
tran 2p 100.5n 0 2p
linearize v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(steer2) v(steer1) v(steer0) v(sign_i) v(sign_q)
set wr_vecnames
set wr_singlescale
wrdata tran.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(steer2) v(steer1) v(steer0) v(sign_i) v(sign_q)
meas tran stop_time find v(rfout_p) at=100n
save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(steer2) v(steer1) v(steer0) v(sign_i) v(sign_q) v(dut_steer2) v(dut_steer1) v(dut_steer0) v(dut_sign_i) v(dut_sign_q)
op
let set_steer2 = v(steer2) - high*1
alter vac_steer2 dc = $&set_steer2
let set_steer1 = v(steer1) - high*1
alter vac_steer1 dc = $&set_steer1
let set_steer0 = v(steer0) - high*1
alter vac_steer0 dc = $&set_steer0
let set_sign_i = v(sign_i) - high*0
alter vac_sign_i dc = $&set_sign_i
let set_sign_q = v(sign_q) - high*0
alter vac_sign_q dc = $&set_sign_q
op
wrdata levels00.txt v(dut_steer2) v(dut_steer1) v(dut_steer0) v(dut_sign_i) v(dut_sign_q)
ac lin 1 24g 24g
wrdata ac00.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
op
let set_steer2 = v(steer2) - high*0
alter vac_steer2 dc = $&set_steer2
let set_steer1 = v(steer1) - high*0
alter vac_steer1 dc = $&set_steer1
let set_steer0 = v(steer0) - high*1
alter vac_steer0 dc = $&set_steer0
let set_sign_i = v(sign_i) - high*1
alter vac_sign_i dc = $&set_sign_i
let set_sign_q = v(sign_q) - high*0
alter vac_sign_q dc = $&set_sign_q
op
wrdata levels05.txt v(dut_steer2) v(dut_steer1) v(dut_steer0) v(dut_sign_i) v(dut_sign_q)
ac lin 1 24g 24g
wrdata ac05.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
op
let set_steer2 = v(steer2) - high*0
alter vac_steer2 dc = $&set_steer2
let set_steer1 = v(steer1) - high*0
alter vac_steer1 dc = $&set_steer1
let set_steer0 = v(steer0) - high*1
alter vac_steer0 dc = $&set_steer0
let set_sign_i = v(sign_i) - high*0
alter vac_sign_i dc = $&set_sign_i
let set_sign_q = v(sign_q) - high*1
alter vac_sign_q dc = $&set_sign_q
op
wrdata levels13.txt v(dut_steer2) v(dut_steer1) v(dut_steer0) v(dut_sign_i) v(dut_sign_q)
ac lin 1 24g 24g
wrdata ac13.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
op
let set_steer2 = v(steer2) - high*1
alter vac_steer2 dc = $&set_steer2
let set_steer1 = v(steer1) - high*0
alter vac_steer1 dc = $&set_steer1
let set_steer0 = v(steer0) - high*0
alter vac_steer0 dc = $&set_steer0
let set_sign_i = v(sign_i) - high*1
alter vac_sign_i dc = $&set_sign_i
let set_sign_q = v(sign_q) - high*1
alter vac_sign_q dc = $&set_sign_q
op
wrdata levels10.txt v(dut_steer2) v(dut_steer1) v(dut_steer0) v(dut_sign_i) v(dut_sign_q)
ac lin 1 24g 24g
wrdata ac10.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
destroy all
.endc
.end
