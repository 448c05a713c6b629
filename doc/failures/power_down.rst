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

Three attempts were made, each run with the power bench at the three corners.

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
