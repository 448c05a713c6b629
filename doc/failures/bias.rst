=======================================
Bias block: design failures and results
=======================================

1. Design
=========

The reference diode (one DAC unit) carries IREF and stays biased in power-down.
An sg13_lv copy diode sits between the iref pin and ndac, and a second sg13_lv
device with the same gate and source takes the mirror reference current for
the PMOS mirror from VDD. While active, three more DAC units on ndac are fed
with IREF from that copy plus 200 uA from the mirror, so the gate line sees
four diodes at the density of the reference alone. The mirror also feeds the
follower sink diode (four sink units at 200 uA) and the V_BE replica that sets
vbase. In power-down an sg13_lv PMOS diode from VDD holds vbase, with 0.2 uA
drawn from the replica foot by a long device on ndac. Each sign shifter is a
VDD latch driving a steering pair into rppd levels. A 1.2 V to VDD latch makes
the power-down controls of the sg13_hv switches. The replica foot resistance
is the subcircuit parameter ``foot``.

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

2.6 Follower restart at cold and 2.6 V
---------------------------------------

The power bench at cold_high (ss, wcs, 2.6 V, -40 C) gave 1.567 V
collector-emitter on the I follower 6.6 ns after release, at 0.11 mA
(schematic). The npn hold diode left vbase at 1.870 V in power-down against
2.231 V active. At release the lower pair and the sinks pulled the follower
emitter down while the follower was still off, and it started to conduct only
when the emitter reached 1.02 V, one V_BE under its base, with its collector
still at VDD behind the collector capacitor. The collector-emitter voltage at
that moment is the drop from VDD to the held base plus the V_BE of the
follower, and both are largest at cold. The npn diode became an sg13_lv PMOS
diode (w = 2 um, l = 2 um), whose drop at 0.2 uA is 0.45 V at -40 C against
0.73 V for the npn diode at 1 uA. The follower then restarts at 1.382 V at cold_high,
and at 1.299 V with ff MOS and wcs passives at 2.6 V and -40 C (power bench
deck run by hand with the cold_ff models, schematic).

2.7 IREF pin too close to VDD
-----------------------------

With the sg13_hv copy pair (w = 40 um, l = 2 um) the iref pin sat at 2.18 V at
the slow corner, 0.22 V under VDD, because the copy diode's source is on ndac
and its V_GS with body effect was 1.23 V (bias_op.sp, slow, schematic). The
copy diode and the mirror reference became a matched sg13_lv pair. At slow
both sit at V_GS 0.632 V, with a threshold of 0.346 V, and the mirror
reference has V_DS 0.326 V against a saturation voltage of 0.244 V. It carries
94.4 uA for the 100 uA of the copy, which leaves ndac 5.2 mV low while active,
as with the sg13_hv pair.

2.8 Gate load of a long sg13_lv copy pair
-----------------------------------------

The first sg13_lv pair (w = 40 um, l = 8 um) kept the ndac shift between
power-down and active under 4 mV, but its gate load on iref slowed the gate
line after the release kick. Wake-up rose to 37.6 ns at fast and 43.4 ns at
slow_hot (power bench, schematic). A pair at l = 1 um moved ndac by 24 mV at
fast, because the mirror reference sees 0.8 V drain-source voltage against
0.4 V on the copy diode. The pair at w = 20 um and l = 4 um gives -5.2 mV at
slow and +4.3 mV at fast (bias_op.sp, schematic) and wake-up of 22.3 ns or
less on the power bench.

3. Results
==========

The following table holds the figures of the schematic from bias_pd.sp at each
corner (run with ``make block``). Times are from the PD falling edge, and the
DAC drains of the load step 2 ns after release. The cold_ff column is ff MOS
and HBT with wcs passives at 2.6 V and -40 C, which is no sign-off corner.

======================================= ======== ======== ======== ======== ========= ========
Quantity                                typical  slow     fast     slow_hot cold_high cold_ff
======================================= ======== ======== ======== ======== ========= ========
Power-down current, VDD and VDDD (uA)   0.17     0.15     0.20     0.19     0.15      0.15
Active VDD current, block (mA)          1.01     0.94     1.05     0.97     1.00      1.06
ndac within 1% of final (ns)            9.3      6.4      12.5     10.6     7.2       8.5
ndac within 1 mV of final (ns)          17.5     13.7     21.6     20.9     14.5      15.4
Tail current within 2% of final (ns)    13.9     10.9     16.7     15.7     11.7      12.7
nfol within 1% of final (ns)            8.0      9.1      7.5      9.5      8.5       7.3
vbase within 1% of final (ns)           10.1     12.4     10.5     9.1      12.8      10.7
vbase active (V)                        2.087    2.178    1.922    1.892    2.244     2.254
vbase in power-down (V)                 2.127    1.950    2.327    2.027    2.150     2.247
VDD minus vbase (V)                     0.41     0.22     0.68     0.51     0.36      0.35
High sign level, below VDD (V)          0.338    0.354    0.317    0.289    0.371     0.395
Low sign level, below VDD (V)           0.624    0.654    0.586    0.533    0.684     0.729
Sign output within 1% of swing (ns)     2.8      3.3      2.5      3.5      2.9       2.5
ndac, power-down to active (mV)         0.0      -5.2     +4.3     -3.7     -1.5      +3.2
iref pin voltage, active (V)            1.49     1.58     1.39     1.58     1.58      1.40
VDD minus iref pin, least (V)           1.01     0.82     1.21     0.82     1.02      1.20
======================================= ======== ======== ======== ======== ========= ========

The ndac shift and the iref figures come from bias_op.sp. A sign change moves
ndac by about 3 mV for 1 ns, and the tails are back within 1% in about 1 ns.

4. Open points
==============

- vbase settles in 9 to 13 ns against a 10 ns budget line. The tails are
  within 2% well inside the 50 ns limit at every corner.
- ndac while active sits 5.2 mV below its power-down level at the slow corner
  and 4.3 mV above it at the fast corner (about 4% of DAC current), from the
  drain voltage of the mirror reference.
- In power-down vbase is held 0.41 V above its active level at the fast
  corner and 0.23 V below it at the slow corner, so it moves at release
  either way.
- The crossing of the specification ranges and a mismatch run are not done
  on this block bench.
