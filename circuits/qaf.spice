* ==============================================================================
* qaf.spice   quadrature all-pass filter, 100 ohm differential
* ==============================================================================

.subckt qaf rfin_p rfin_n ip in qp qn vbase vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
xcin_p   rfin_p  inp   cap_cmim w=20u  l=20u             ; 0.6 pF, cancels the inductive input at 24 GHz
xcin_n   rfin_n  inn   cap_cmim w=20u  l=20u             ; 0.6 pF, as xcin_p

* ------------------------------------------------------------------------------
* Branch 1: inp - L - ip - R - qp - C - inn
* ------------------------------------------------------------------------------
* The follower and wire capacitance at the four outputs lifts I above Q,
* which R and C cannot undo. A resistor across each inductor lowers the I
* output by that much, so the trim centres near code 0 with the drawn core.
xl1      inp     ip    inductor l=792p                    ; w^2 LC about 3 at 24 GHz with xc1, where C moves the quadrature least
xrl1     inp     ip    vss  rppd w=2u  l=2.46u b=0         ; 354 ohm, balances I against Q; 4.9 um2 for matching
xr1      ip      qp    vss  rppd w=4u  l=2.5u  b=0         ; 180 ohm, centres the quadrature between the passive extremes; 10 um2 for matching
xc1      qp      inn   cap_cmim w=10.49u l=10.49u          ; 167 fF, plus 4 fF of follower base

* ------------------------------------------------------------------------------
* Branch 2: inn - L - in - R - qn - C - inp
* ------------------------------------------------------------------------------
xl2      inn     in    inductor l=792p                    ; as xl1
xrl2     inn     in    vss  rppd w=2u  l=2.46u b=0         ; as xrl1
xr2      in      qn    vss  rppd w=4u  l=2.5u  b=0         ; as xr1
xc2      qn      inp   cap_cmim w=10.49u l=10.49u          ; as xc1

* ------------------------------------------------------------------------------
* Follower base level
* ------------------------------------------------------------------------------
* Fed at the input nodes, where a shunt load changes S11 and gain but leaves the
* I/Q phase and balance alone.
xrb_p    vbase   inp   vss  rppd w=1u  l=8u   b=0         ; 2.1 kohm, 17 mV at 2 x 4 uA of base current
xrb_n    vbase   inn   vss  rppd w=1u  l=8u   b=0         ; as xrb_p

.ends qaf
