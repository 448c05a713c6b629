* ==============================================================================
* phase_shifter.spice   top level of the 24 GHz phase shifter
* ==============================================================================
* The control inputs are the encoder's registered outputs and the static trim.
* Steering is gated with pd here, so both switches of every pair open in
* power-down and the tails stop before the bias block cuts anything.

.subckt phase_shifter vdd vddd vss rfin_p rfin_n rfout_p rfout_n iref pd
+ steer0 steer1 steer2 sign_i sign_q trim0 trim1 trim2 trim3 trim4

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
xqaf   rfin_p rfin_n ip in qp qn vbase vss  qaf

* The filter's Q output lags I by 90 deg, so Q enters the core inverted and
* the phase advances by one step with each code.
xcore  vdd vss ip in qn qp rfout_p rfout_n nfol ndac
+      steer_i0 steer_i1 steer_i2 steer_q0 steer_q1 steer_q2 sip sin sqp sqn
+      trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+      core

xbias  vdd vddd vss iref pd sign_ip sign_in sign_qp sign_qn ndac nfol vbase
+      sip sin sqp sqn  bias

xwires rfin_p rfin_n ip in qp qn rfout_p rfout_n vbase ndac nfol
+      sip sin sqp sqn vss  wires

* ------------------------------------------------------------------------------
* Steering drivers, gated with pd
* ------------------------------------------------------------------------------
* Drive-2 gates, because each line carries a group's switch gates in both cells.
xgi0   steer_i0  pd steer0   vddd vss  sg13g2_nor2b_2
xgq0   steer_q0  steer0 pd   vddd vss  sg13g2_nor2_2
xgi1   steer_i1  pd steer1   vddd vss  sg13g2_nor2b_2
xgq1   steer_q1  steer1 pd   vddd vss  sg13g2_nor2_2
xgi2   steer_i2  pd steer2   vddd vss  sg13g2_nor2b_2
xgq2   steer_q2  steer2 pd   vddd vss  sg13g2_nor2_2

* ------------------------------------------------------------------------------
* Sign drivers
* ------------------------------------------------------------------------------
xsip   sign_ip   sign_i      vddd vss  sg13g2_buf_2
xsin   sign_in   sign_i      vddd vss  sg13g2_inv_2
xsqp   sign_qp   sign_q      vddd vss  sg13g2_buf_2
xsqn   sign_qn   sign_q      vddd vss  sg13g2_inv_2

* ------------------------------------------------------------------------------
* Trim drivers
* ------------------------------------------------------------------------------
xtn0   trim_n0   trim0       vddd vss  sg13g2_inv_1
xtp0   trim_p0   trim_n0     vddd vss  sg13g2_inv_1
xtn1   trim_n1   trim1       vddd vss  sg13g2_inv_1
xtp1   trim_p1   trim_n1     vddd vss  sg13g2_inv_1
xtn2   trim_n2   trim2       vddd vss  sg13g2_inv_1
xtp2   trim_p2   trim_n2     vddd vss  sg13g2_inv_1
xtn3   trim_n3   trim3       vddd vss  sg13g2_inv_1
xtp3   trim_p3   trim_n3     vddd vss  sg13g2_inv_1
xtn4   trim_n4   trim4       vddd vss  sg13g2_inv_1
xtp4   trim_p4   trim_n4     vddd vss  sg13g2_inv_1
.ends phase_shifter
