.. ==============================================================================
.. bias.rst   attempts on the bias block and its power-down
.. ==============================================================================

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
the power-down controls of the sg13_hv switches. The replica foot is an rppd
(the subcircuit parameter ``foot``, 1.75 kohm) in series with a narrow sg13_hv
switch (w = 3.4 um, l = 1 um) that runs in triode, so the foot rises with
temperature and slow MOS as the saturation voltage of the DAC units does.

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

2.9 DAC sinks in triode at slow_hot
-----------------------------------

At slow_hot the full I tail in state 0000 sat at 0.197 V and carried 6.28 mA
instead of about 7.4 mA. The DAC units had 0.171 V of drain against a
saturation voltage of 0.262 V (bias_stack.sp, slow_hot, schematic, with the
rppd foot of 2.45 kohm and a 20 um switch). The operating points of the
replica and of the real I cell stack are listed in the following table
(bias_stack.sp, schematic, state 0000). Current densities are per emitter of
Nx = 1.

=============================== ======== ======== ======== ======== =========
Quantity                        slow_hot typical  fast     slow     cold_high
=============================== ======== ======== ======== ======== =========
Replica current (uA)            167      182      196      156      177
Replica V_BE, each diode (V)    0.742    0.809    0.727    0.872    0.875
Follower current (mA)           1.00     1.06     1.09     1.00     1.05
Follower V_BE (V)               0.830    0.880    0.801    0.943    0.945
Lower pair density (mA)         0.78     0.91     0.94     0.85     0.91
Lower pair V_BE (V)             0.815    0.871    0.793    0.934    0.936
Stack less replica, V_BE (mV)   161      134      139      133      131
Base drop in the filter (mV)    17.5     7.4      6.0      6.9      7.5
Foot voltage (V)                0.402    0.467    0.465    0.433    0.491
Tail voltage (V)                0.197    0.293    0.288    0.260    0.317
=============================== ======== ======== ======== ======== =========

The replica runs at about a fifth of the follower density, so the stack
exceeds it by 131 to 161 mV at every corner. That offset is set by ``foot``
and is not the cause by itself. Against slow, the tail at slow_hot lost
63 mV from three parts. The bcs rppd and 105 C lowered the foot resistance
from 2.77 to 2.40 kohm, the offset grew by 28 mV with temperature, and the
follower base current (about 4 uA each at hbt wcs and 105 C) dropped 17.5 mV
in the filter's base resistors and took about 18 uA from the replica feed. The
replica mirror units were saturated (0.51 V drain against 0.32 V). The
sinks, however, need their largest drain voltage with ss MOS at 105 C, so an
rppd foot moves the wrong way between slow and slow_hot.

Two changes were compared on bias_stack.sp. A replica at the real density
(ten mirror units, about 1 mA, ``foot`` at 0.34 kohm) cuts the offset to 0 to
25 mV and gives a tail of 0.355 V at slow_hot, but also 0.299 V at slow with
the lower pair forward biased by 0.219 V there, and 0.97 mA more supply
current at typical. It was not taken. The change taken makes the foot switch
narrow (w = 4 um, l = 1 um instead of 20 um and 0.5 um) and shortens the rppd
to 1.75 kohm. The switch then drops 0.26 V at slow_hot, 0.24 V at fast,
0.18 V at typical and 0.13 V at slow and cold_high, close to the saturation
voltage of a DAC unit at each corner. The results are in the following table
(bias_stack.sp, schematic, state 0000, before and after).

=================================== =============== =============== =============== =============== ===============
Quantity                            slow_hot        typical         fast            slow            cold_high
=================================== =============== =============== =============== =============== ===============
Tail voltage (V)                    0.197 / 0.305   0.293 / 0.326   0.288 / 0.376   0.260 / 0.258   0.317 / 0.307
Full tail current (mA)              6.28 / 7.05     7.32 / 7.41     7.51 / 7.78     6.85 / 6.84     7.28 / 7.25
DAC unit drain less V_DSAT (mV)     -91 / -1        +40 / +71       +6 / +89        +21 / +20       +89 / +80
Lower pair V_BC (V)                 -0.140 / +0.004 -0.029 / +0.008 -0.321 / -0.225 +0.176 / +0.174 +0.062 / +0.051
Follower V_BC (V)                   -0.260 / -0.133 -0.105 / -0.068 -0.386 / -0.289 +0.096 / +0.094 -0.023 / -0.034
Lower pair V_CE (V)                 0.954 / 0.819   0.900 / 0.865   1.113 / 1.020   0.758 / 0.760   0.874 / 0.885
Follower V_CE (V)                   1.090 / 0.966   0.985 / 0.948   1.187 / 1.092   0.847 / 0.848   0.968 / 0.979
VDD current (mA)                    11.18 / 12.01   12.55 / 12.66   12.92 / 13.23   11.77 / 11.77   12.46 / 12.43
=================================== =============== =============== =============== =============== ===============

The lower pair now sits at zero base-collector voltage at slow_hot and
typical, still far from the 0.3 V of forward bias allowed, and slow keeps the
largest forward bias (0.174 V) as before.

The power bench gives the following figures before and after (schematic). The
higher foot impedance slows vbase at release, which costs up to 4.9 ns of
wake-up at typical. Collector-emitter voltage at release falls at every corner.

=================================== ============= ============= ============= ============= =============
Quantity                            slow_hot      typical       fast          slow          cold_high
=================================== ============= ============= ============= ============= =============
Wake-up (ns)                        13.6 / 17.8   8.9 / 13.8    13.2 / 13.7   22.3 / 22.1   11.3 / 11.3
Supply current (mA)                 11.44 / 12.10 12.62 / 12.72 13.02 / 13.29 11.85 / 11.84 12.51 / 12.49
npn13G2 V_CE at release (V)         1.256 / 1.189 1.280 / 1.257 1.305 / 1.212 1.312 / 1.309 1.382 / 1.379
=================================== ============= ============= ============= ============= =============

2.10 DAC units at the edge of saturation at slow_hot
-----------------------------------------------------

After the change of section 2.9 the DAC units still had 0.5 mV less drain
voltage than their saturation voltage at slow_hot (bias_stack.sp, schematic
core, commit 912f975). The tail of the full I cell needs the saturation
voltage of a unit plus the drop of its steering switch pair, and the foot of
the replica has to supply that plus the stack offset, the follower base drop
in the filter and the drop across R_E. The terms at each corner are listed in
the following table (bias_stack.sp, schematic core, state 0000, commit
912f975).

=================================== ======== ======== ======== ======== =========
Quantity (V)                        typical  slow     fast     slow_hot cold_high
=================================== ======== ======== ======== ======== =========
Foot rppd drop                      0.320    0.303    0.315    0.263    0.344
Foot switch drop                    0.183    0.129    0.244    0.264    0.136
Stack less replica, V_BE            0.136    0.133    0.144    0.175    0.130
Base drop in the filter             0.007    0.007    0.006    0.018    0.007
R_E drop                            0.033    0.033    0.032    0.029    0.035
Steering switch pair drop           0.028    0.034    0.026    0.043    0.020
Unit saturation voltage             0.228    0.204    0.261    0.263    0.207
Unit drain less saturation (mV)     +70      +20      +90      -1       +80
=================================== ======== ======== ======== ======== =========

The foot switch matched the unit's saturation voltage at slow_hot as
intended. The shortfall lay in the rest of the foot, which fell short at
slow_hot alone. There the rppd is at its lowest resistance (bcs, 105 C, 1.63
kohm against 1.78 kohm at typical) and carries the second least current of
the corners, 162 uA. The npn13G2 current gain is lowest with wcs at 105 C, so
the four follower bases take 18.7 uA of the 180 uA fed into vbase, which drops
18 mV in the filter's base resistors and cuts the rppd drop by about 30 mV.
The same corner has the largest stack offset, and the sg13_lv steering
switches drop most with ss MOS, 105 C and a 1.08 V gate. With the typical
npn13G2 library in place of wcs, and the rest of slow_hot kept, the same
bench gives +36 mV of margin on commit 912f975.

The foot switch went from w = 4 um to 3.4 um, with ``foot`` left at 1.75
kohm. The extra drop of a MOS switch in triode is largest with ss MOS at 105 C,
where the steering switches and the base current take the most, and about half
as large at -40 C, where the lower pair has its least base-collector reverse
voltage. The results are in the following table (bias_stack.sp, schematic
core, state 0000, commit 912f975 before and 69c5e1c after).

=================================== =============== =============== =============== =============== ===============
Quantity                            typical         slow            fast            slow_hot        cold_high
=================================== =============== =============== =============== =============== ===============
Unit drain less V_DSAT (mV)         +70 / +95       +20 / +31       +90 / +130      -1 / +30        +80 / +100
Tail voltage (V)                    0.326 / 0.354   0.258 / 0.272   0.376 / 0.420   0.305 / 0.344   0.307 / 0.328
Full tail current (mA)              7.41 / 7.47     6.84 / 6.89     7.78 / 7.86     7.05 / 7.18     7.25 / 7.30
Foot switch drop (V)                0.183 / 0.217   0.129 / 0.150   0.244 / 0.292   0.264 / 0.313   0.136 / 0.160
Mirror unit V_DS less V_DSAT (mV)   +95 / +65       -31 / -46       +267 / +221     +72 / +30       +109 / +87
Lower pair V_BC (V)                 +0.008 / +0.038 +0.174 / +0.189 -0.225 / -0.179 +0.004 / +0.049 +0.051 / +0.073
Lower pair V_CE (V)                 0.865 / 0.835   0.760 / 0.745   1.020 / 0.975   0.819 / 0.775   0.885 / 0.863
Lower pair collector (V)            1.224 / 1.223   1.051 / 1.050   1.428 / 1.427   1.153 / 1.149   1.227 / 1.226
Follower V_CE (V)                   0.948 / 0.918   0.849 / 0.834   1.092 / 1.046   0.966 / 0.923   0.979 / 0.957
Quad V_CE (V)                       0.908 / 0.906   0.979 / 0.978   0.818 / 0.816   0.928 / 0.927   0.981 / 0.980
VDD current (mA)                    12.66 / 12.74   11.77 / 11.82   13.23 / 13.34   12.01 / 12.15   12.43 / 12.49
=================================== =============== =============== =============== =============== ===============

The width trades the margin of the units against that of the PMOS mirror
units feeding the replica (xpr1 and xpr2), whose gate is set by the mirror
diode and whose drains sit at vbase. At slow_hot a width of 3.25 um gave
+39 mV on the units and +18 mV on the mirror, and 3 um gave +54 mV and -5 mV,
so the mirror left saturation (bias_stack.sp, schematic core, runs of the
bench outside CI with the width changed on commit 912f975). 3.4 um splits the
room at about 30 mV each. At slow the mirror was already in triode before the
change, and the units gain only 11 mV there because the replica current falls
as vbase rises.

The 24 GHz gain of state 0000, which bias_stack.sp prints from commit 76a8131
on, moved by less than 0.04 dB at every corner, from -3.28 dB (the same AC
line on the circuits of commit 912f975) to -3.31 dB at slow_hot, against
0.54 dB at typical. The average gain at slow_hot is therefore not set by the
DAC headroom. With the typical npn13G2 library in place of wcs at slow_hot it
rises to -1.63 dB, and with bcs to -0.27 dB (bias_stack.sp on commit
76a8131, hbt line of models.spice changed), so the gap comes from the wcs
npn13G2 at 105 C.

The states bench on the extracted core gives the following figures (signoff
sim, states, --samples 0, commit 912f975 before and 69c5e1c after).

=============================== =============== =============== ===============
Figure                          slow_hot        typical         slow
=============================== =============== =============== ===============
RMS phase error (deg)           4.477 / 4.460   1.808 / 1.796   3.982 / 3.991
RMS gain error (dB)             0.743 / 0.750   0.501 / 0.503   0.608 / 0.610
Average gain (dB)               1.069 / 1.065   4.600 / 4.601   3.693 / 3.685
Trim code                       0 / 0           0 / 0           0 / 0
Trim margin (codes)             15 / 15         15 / 15         15 / 15
Highest npn13G2 V_CE (V)        0.966 / 0.927   0.949 / 0.918   0.979 / 0.978
=============================== =============== =============== ===============

The power bench at cold_high (extracted core, same commits) gives 1.378 V
before and 1.371 V after for the npn13G2 collector-emitter voltage at entry
and release, 12.0 and 11.7 ns of wake-up, and 12.49 and 12.53 mA of supply
current. In bias_pd.sp (schematic) vbase settles within 1% 0.5 ns later at
typical, 0.6 ns later at slow_hot and 6.8 ns sooner at fast, and the tails
settle as before at every corner.

2.11 Copy pair gate above the thin-oxide rating
-----------------------------------------------

The copy pair (xmcas, xmc0) has its gate on the iref pin and its bulk on vss,
so its gate-bulk voltage is the iref pin voltage, ndac plus one V_GS with body
effect. The release kick on ndac lifts both for a few nanoseconds. With the
pair at w = 20 um and l = 4 um the power bench gave 1.678 V from gate to bulk
3.2 ns after release at slow_hot, 1.7 % over the 1.65 V rating of the thin
oxide (SG13G2 Process Specification, Section 2.1), and 1.637 V at slow. Its
steady level is 1.58 V at both corners (power bench, extracted core, tree of
commit 95fb554). "Device voltages: MOS ratings and rppd vmax", section 1,
describes the measurement.

The bulk must stay on vss, because the kit has no isolated sg13_lv NMOS
model, and an sg13_hv pair leaves the iref pin too close to VDD (section
2.7). The pair was widened instead, which lowers its V_GS at the same length
and so keeps the output conductance that section 2.8 asked for. Two widths
were compared with the power bench (extracted core), as listed in the
following table. The width of 80 um was committed as 4179b1c first. The
slow_hot runs of both wider pairs used their netlists before the comments
were written, and the 40 um runs at slow and fast were repeated on commit
0ebc8cf with the same figures.

=================================== ================= ================= =================
Quantity                            slow_hot          slow              fast
                                    20 / 40 / 80 um   20 / 40 / 80 um   20 / 40 / 80 um
=================================== ================= ================= =================
Copy pair gate to bulk, largest (V) 1.678/1.541/1.412 1.637/1.548/1.457 1.551/1.406/1.276
VDD less iref pin, least (V)        0.820/0.947/1.066 0.818/0.900/0.984 1.209/1.329/1.437
Wake-up (ns)                        15.0/19.4/24.1    19.2/19.5/20.8    13.8/17.7/22.4
Supply current (mA)                 12.10/12.24/12.44 11.85/11.86/11.93 13.29/13.61/14.12
ndac, power-down to active (mV)     -3.7/-2.2/0.0     -5.2/-5.1/-4.4    +4.3/+7.4/+12.3
=================================== ================= ================= =================

A wider pair has a lower V_GS, so the copy diode's drain-source voltage falls
while the mirror reference's stays near 0.82 V. At fast the difference grows
from 0.24 V at 20 um to 0.35 V at 40 um and 0.45 V at 80 um (active window),
and the mirror reference carries more than the copy. The feed then lifts ndac by 12.3 mV while active,
adds 0.83 mA of supply current and 8.6 ns of wake-up at fast. The pair at
40 um (commit 071d60b) keeps the gate 6.6 % under the rating at slow_hot and
leaves the worst wake-up at 19.5 ns (slow) against 19.2 ns before. It costs
3.1 mV of ndac shift and 0.32 mA of supply current at fast. The power-down
current does not change (1.19 uA at slow_hot, 2.99 uA at fast).

2.12 Worst mismatch sample one trim code further out
----------------------------------------------------

In the CI check of commit 9c19c57 mismatch sample 20 trimmed at code -14
instead of -13, two codes from the end of the range, which is the project
row's limit, and its RMS phase error rose from 4.79 to 5.16 deg at typical
and from 8.17 to 8.48 deg at slow. The states bench at typical with its 30
samples was run outside CI (`signoff sim signoff/phase_shifter.toml states
--corner typical`) on copies of commit 61bd622 with one change undone at a
time. With the foot switch back at w = 4 um the sample trims at -13 again
(4.79 deg), while the copy pair back at w = 20 um leaves it at -14 (5.16 deg).
Samples 6 and 8 keep their codes in both runs. The sample's balance lies
about half a code from -13 (0.031 dB left at -13, -0.036 dB at -14), so the
few millivolts of tail headroom that the narrower foot switch adds tip the
rounding. The phase follows the trim code at about 0.4 deg a code (design
review R17), which the phase-neutral trim of the next revision removes. The
foot switch stays at 3.4 um, because the DAC units need its margin at
slow_hot.

3. Results
==========

The following table holds the figures of the schematic from bias_pd.sp at each
corner (run with ``make block``, the vbase rows and the active current on
commit 76a8131). Times are from the PD falling edge, and the
DAC drains of the load step 2 ns after release. The cold_ff column is ff MOS
and HBT with wcs passives at 2.6 V and -40 C, which is no sign-off corner.

======================================= ======== ======== ======== ======== ========= ========
Quantity                                typical  slow     fast     slow_hot cold_high cold_ff
======================================= ======== ======== ======== ======== ========= ========
Power-down current, VDD and VDDD (uA)   0.17     0.15     0.20     0.19     0.15      0.15
Active VDD current, block (mA)          1.01     0.94     1.05     0.96     1.00      1.06
ndac within 1% of final (ns)            9.4      6.6      12.5     10.8     7.3       8.5
ndac within 1 mV of final (ns)          17.5     13.9     21.6     20.9     14.6      15.5
Tail current within 2% of final (ns)    13.9     11.1     16.7     15.8     11.8      12.7
nfol within 1% of final (ns)            8.0      9.0      7.4      9.3      8.4       7.3
vbase within 1% of final (ns)           10.8     12.4     4.5      11.0     12.8      10.4
vbase active (V)                        2.152    2.191    2.062    2.058    2.255     2.244
vbase in power-down (V)                 2.127    1.950    2.327    2.027    2.150     2.247
VDD minus vbase (V)                     0.35     0.21     0.54     0.34     0.34      0.36
High sign level, below VDD (V)          0.338    0.354    0.317    0.289    0.371     0.395
Low sign level, below VDD (V)           0.624    0.654    0.586    0.533    0.684     0.729
Sign output within 1% of swing (ns)     2.8      3.3      2.6      3.5      2.9       2.5
ndac, power-down to active (mV)         0.0      -5.2     +4.3     -3.7     -1.5      +3.2
iref pin voltage, active (V)            1.49     1.58     1.39     1.58     1.58      1.40
VDD minus iref pin, least (V)           1.01     0.82     1.21     0.82     1.02      1.20
======================================= ======== ======== ======== ======== ========= ========

The ndac shift and the iref figures come from bias_op.sp, with the copy pair
at w = 20 um; section 2.11 gives them for the wider pair. A sign change moves
ndac by about 3 mV for 1 ns, and the tails are back within 1% in about 1 ns.

4. Open points
==============

- vbase settles in 10 to 13 ns against a 10 ns budget line. The tails are
  within 2% well inside the 50 ns limit at every corner.
- ndac while active sits 5.2 mV below its power-down level at the slow corner
  and 4.3 mV above it at the fast corner (about 4% of DAC current), from the
  drain voltage of the mirror reference.
- In power-down vbase is held 0.31 V above its active level at the fast
  corner and 0.23 V below it at the slow corner, so it moves at release
  either way.
- The lower pair of the full cell is 0.04 to 0.05 V forward biased at
  slow_hot and typical, and 0.19 V at slow (section 2.10).
- The PMOS mirror units of the replica are in triode at slow (46 mV short of
  saturation), and have 30 mV of margin at slow_hot (section 2.10).
- The DAC units have 30 mV of margin at slow and at slow_hot, which
  bias_stack.sp prints as ``sink_margin_mv``.
- The crossing of the specification ranges and a mismatch run are not done
  on this block bench.
- The copy pair's gate reaches 1.586 V from bulk after release at cold_high
  (power bench, commit 43dec5b), 3.9 % under the 1.65 V rating, with no
  mismatch sample run on that figure.
- With the wider copy pair, ndac while active sits 7.4 mV above its
  power-down level at fast (section 2.11). A cascode on the mirror reference
  would match its drain voltage to the copy diode's and has not been tried.
