.. ==============================================================================
.. power_down.rst   attempts on the power-down current and wake-up stress
.. ==============================================================================

Power-down current and wake-up stress
=====================================

The power bench at the fast corner (ff, 2.6 V, 105 C) first gave 5.6 uA in
power-down against the limit of 5 uA, and at the slow corner a follower
conducted 100 uA at 1.537 V collector-emitter 7 ns after release, against
1.5 V. Both come from the held follower base level. The followers need their
bases up in power-down, so that they restart at a safe collector-emitter
voltage (design review case C3), but with the bases up the lower pairs sit with
their emitters, and so the tails, near 1.2 V. The off steering switches then
leak about 1 uA for each lower pair, which flows from VDD through the loads and
the quads.

The first three attempts were each run with the power bench at the three
sign-off corners of the time.

1. The hold diode that sets the follower base level from VDD was widened from
   one emitter to 8 and then 16, which lowers its V_BE at 1 uA and lifts the
   held level at cold. The slow corner went to 1.498 V, within the limit, while
   the fast power-down current rose to 5.8 uA. Nx=32 stalled the transient at
   the slow corner (timestep too small), so Nx=16 was kept.
2. The quad bases were pulled to vss and the follower collector node was cut by
   an sg13_hv header in power-down, with the steering released 4 ns late
   through kit delay cells. The fast power-down current stayed at 5.8 uA, the
   fast corner reached 1.91 V at release, and the operating point in
   power-down no longer converged at typical. The change was taken out.
3. Each steering switch became a stack of two sg13_lv devices at twice the
   width, which keeps the on-state drop and cuts the off-state leakage. The
   fast power-down current fell to 3.4 uA, and every power row is met at the
   three corners (schematic, power bench).
4. The cold_high corner (ss, wcs, 2.6 V, -40 C) then showed a follower at
   1.567 V collector-emitter at release (power bench, schematic). The npn hold
   diode became an sg13_lv PMOS diode, which holds vbase 0.45 V under VDD at
   -40 C instead of 0.73 V. The follower restarts at 1.382 V there. The cause
   is given in the design failures of the bias block.
5. The power-down current was split by supply branch at the fast corner, with
   0 V sources in series with each branch of the power bench deck (schematic,
   run outside CI before commit 23809b1). The hold string was the largest term that the bias block
   controls, so its sink on ndac went from about 1 uA to 0.2 uA (w = 0.5 um,
   l = 10 um). The PMOS hold diode keeps vbase up at that current.

The following table gives each term at the fast corner before and after the
fifth attempt, in uA.

================================================== ======== ========
Branch                                             before   after
================================================== ======== ========
Core VDD through the loads, quads and lower pairs  1.860    1.918
Core VDD through the follower collector resistor   0.008    0.008
Bias VDD, hold string                              1.337    0.186
Bias VDD, mirrors, latches and sign shifters       0.007    0.007
Bias VDDD, power-down level shifter                0.008    0.008
Logic cells VDDD                                   0.201    0.201
Total, as the power bench prints it                3.42     2.33
================================================== ======== ========

The core term grows by 0.06 uA because vbase is held 0.2 V higher at 105 C.
The 2.33 uA at the fast corner leave 2.67 uA under the limit for the
synthesised logic and its clock gate on VDDD.
The power bench figures of the schematic after both changes are given in the
following table.

========================================= ======== ======== ======== ======== =========
Figure                                    typical  slow     fast     slow_hot cold_high
========================================= ======== ======== ======== ======== =========
Power-down current, VDD and VDDD (uA)     0.189    0.152    2.328    0.246    0.153
Wake-up, both tails within 2% (ns)        8.9      22.3     13.2     13.6     11.3
Supply current, active (mA)               12.62    11.85    13.01    11.43    12.51
IREF (uA)                                 100      100      100      100      100
VDD less the iref pin, least (V)          1.014    0.818    1.209    0.820    1.018
npn13G2 collector-emitter, highest (V)    1.280    1.312    1.305    1.256    1.382
========================================= ======== ======== ======== ======== =========
