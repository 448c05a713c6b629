=======================================
Bias block: design failures and results
=======================================

1. Design
=========

The reference diode (one DAC unit) carries IREF and stays biased in power-down.
A long-channel copy diode sits between the iref pin and ndac, and a second
device with the same gate and source takes the mirror reference current for
the PMOS mirror from VDD. While active, three more DAC units on ndac are fed
with IREF from that copy plus 200 uA from the mirror, so the gate line sees
four diodes at the density of the reference alone. The mirror also feeds the
follower sink diode (four sink units at 200 uA) and the V_BE replica that sets
vbase. Each sign shifter is a VDD latch driving a steering pair into rppd
levels. A 1.2 V to VDD latch makes the power-down controls of the sg13_hv
switches. The replica foot resistance is the subcircuit parameter ``foot``.

2. Failures met
===============

2.1 Gate line recovery with the reference diode alone
------------------------------------------------------

With only the reference diode on ndac, the release kick (about +100 mV) decayed
with an 11 ns time constant, and the tail current of 80 DAC units reached 2% of
final 41 ns (typical), 38 ns (slow) and 47 ns (fast) after the drain step
(schematic, bias_kick.sp). That leaves no room in the 50 ns wake-up. The
gate-line driver of section 1 was added.

2.2 Driver reference gated by a filtered copy of ndac
-----------------------------------------------------

The first driver took its mirror reference from a DAC unit whose gate saw ndac
through an rppd and cap_cmim filter of about 500 ns. Two faults showed up. The
feed and the driver form a positive loop with a DC gain of N/(N+1), so any
drain-voltage error of the mirror was amplified (ndac 10.4 mV higher when
active than in power-down at typical). The reference unit also went from triode
to saturation at release and put about 8 mV on the filter capacitor, which then
drifted the tails for microseconds. The tails were within 2% only 351 ns after
release (schematic, bias_pd.sp, typical). The fix is the reference copy that
shares gate and source with the copy diode above the reference diode. Its
current follows IREF and not ndac, so there is no loop and no filter.

2.3 Reference copy out of saturation at the slow corner
-------------------------------------------------------

With the copy devices at l = 0.5 um and narrow mirror units, the reference copy
had under 0.25 V across it at the slow corner and delivered about 15% too little
current (ndac 25 mV low while active, schematic, bias_op.sp, slow). The copy
devices went to l = 2 um, the mirror units to 20 um and the series switch to
80 um. The residual offset is listed in section 4.

2.4 Base level hold through an NMOS follower
--------------------------------------------

An sg13_hv NMOS from VDD held vbase in power-down. Its body effect left vbase at
1.46 V against 2.07 V active, and vbase took 18 ns to settle after release
(schematic, bias_pd.sp, typical). The hold is now a PMOS switch and a
diode-connected npn13G2 from VDD, which gives 1.82 V at typical.

2.5 Foot too low at the slow corner
-----------------------------------

With ``foot`` at 2.2 kohm the follower emitters in bias_pd.sp sat at 1.226 V
at the slow corner. Less the V_BE of an Nx=8 device at 4 mA (0.908 V, one-off
operating point at slow) and 0.05 V of degeneration, that leaves the DAC tail
node near 0.27 V. ``foot`` went to 2.45 kohm, which puts the emitters at
1.263 V (about 0.30 V at the tail node) and keeps vbase 0.22 V under VDD
(schematic, bias_pd.sp, slow).

3. Results
==========

The following table holds the figures of the schematic from bias_pd.sp at each
corner (run with ``make block``). Times are from the PD falling edge, and the
DAC drains of the load step 2 ns after release.

====================================== ========== ========== ==========
Quantity                                typical    slow       fast
====================================== ========== ========== ==========
Power-down current, VDD and VDDD (uA)   1.44       1.15       1.34
Active VDD current, block (mA)          1.00       0.95       1.02
ndac within 1% of final (ns)            6.8        5.0        9.7
ndac within 1 mV of final (ns)          13.8       7.3        18.2
Tail current within 2% of final (ns)    10.5       6.5        13.6
nfol within 1% of final (ns)            8.8        9.4        8.8
vbase within 1% of final (ns)           13.7       14.7       11.0
vbase active (V)                        2.075      2.176      1.903
vbase in power-down (V)                 1.815      1.626      2.037
VDD minus vbase (V)                     0.42       0.22       0.70
High sign level, below VDD (V)          0.334      0.354      0.311
Low sign level, below VDD (V)           0.616      0.654      0.574
Sign output within 1% of swing (ns)     2.8        3.3        2.5
ndac, power-down to active (mV)         -1.9       -5.2       +0.6
iref pin voltage, active (V)            2.02       2.18       1.84
====================================== ========== ========== ==========

A sign change moves ndac by about 3 mV for 1 ns, and the tails are back within
1% in about 1 ns. The power-down current after entry at the fast corner is
1.38 uA.

4. Open points
==============

- vbase settles in 11 to 15 ns against a 10 ns budget line. The tails are
  within 2% well inside the 50 ns limit at every corner.
- ndac while active sits 5.2 mV below its power-down level at the slow corner
  (about 4% of DAC current), from the drain voltage of the reference copy.
- The iref pin sits at 2.18 V at the slow corner, so the shared reference
  needs 0.22 V of compliance under VDD.
- Only the three sign-off corners were run. The crossings of the specification
  ranges and a mismatch run are not done.
