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

6. At the crossing fast_wcs_cold_high the power bench printed -0.013 uA, with
   VDD drawing 0.158 uA and about 0.17 uA returned at VDDD (`signoff sim
   benches/crossings/crossings.toml power --corner fast_wcs_cold_high
   --samples 0`, run outside CI on commit b229f92, extracted core with the
   other blocks as schematics). No current flows from VDD to VDDD. Copies of that deck with
   0 V sources in series with every VDDD branch show each branch drawing
   current, and with the clock stopped after 115 ns VDDD draws 0.019 uA, of
   which 0.016 uA is logic leakage. The negative figure comes from the bench's
   sampling. The figures are means of samples that `linearize` puts on a 0.1 ns
   grid, while the clock gate (sg13g2_lgcp_1) takes its charge in spikes about
   50 ps wide. At each rising edge of CLK its two PMOS devices gated by CLK
   return up to 66 uA into VDDD, the CLKBB inverter then draws up to 216 uA,
   and CLKBB overshoots to 1.353 V, so that inverter returns 21 uA just at the
   grid point. That one sample makes the mean negative at -40 C. The clock gate
   takes 12.7 fC from VDDD in every clock period at -40 C, most of it on the
   falling edge.

   The following table gives the power-down figures in uA integrated over the
   simulator's own time points in four whole clock periods (150 to 190 ns),
   against what the bench prints. The fast row comes from `signoff sim
   signoff/phase_shifter.toml power --corner fast --samples 0` on the same
   commit and its traced copy.

   ===================== ======= ================= ============ ======= ========
   Corner                VDD     VDDD, clock gate  VDDD, rest   Total   Printed
   ===================== ======= ================= ============ ======= ========
   fast_wcs_cold_high    0.158   1.269             0.019        1.446   -0.013
   fast (105 C)          2.107   1.350             0.841        4.298   2.987
   ===================== ======= ================= ============ ======= ========

   The current is the clock gate's own switching at 100 MHz, which the row
   includes, and the macro is not at fault. The fault lies in the bench, which
   prints the fast corner 1.31 uA low, so the margin against 5 uA is 0.70 uA
   and not 2.01 uA. The mend belongs in the power bench. The averages should come from the
   unlinearized vectors (ngspice's `meas avg` before `linearize`, or a
   trapezoid over the raw points), over a whole number of clock periods,
   because the window of 150 to 195 ns holds five rising edges and four
   falling ones.

   The power bench now writes its vectors on the simulator's own time points
   without ``linearize``, and takes the supply currents as trapezoidal means
   over whole clock periods (152.5 to 192.5 ns in power-down and 292.5 to
   342.5 ns while active). The same bench at fast then printed 4.298 uA
   (`signoff sim signoff/phase_shifter.toml power --corner fast --samples 0`,
   run outside CI on the tree of commit 9cda75f with the raw supply currents
   averaged, extracted core), the figure of the trace above.

7. Power-up was not covered: the power bench starts every run from a settled
   power-down, and the datasheet gave no sequence for PD while the supplies
   rise. The follower base level is charged in power-down only by the hold of
   about 0.2 uA, so it lags a fast supply rise. With PD released 50 ns after
   100 ns ramps it still lay 1.16 V under VDD at typical, and a follower
   reached 1.74 to 2.02 V collector-emitter at the five corners, against
   1.5 V, within 5 ns of the release (start-up bench, extracted core).

   The start-up bench's first version let PD follow the VDDD ramp. With VDD
   first, the macro was then active before VDDD, and the transient stopped
   (timestep too small) as VDDD passed about 0.7 V, at fast on the quad
   Xvi_xq1 at 1048.7 ns and at slow_hot at 1071 ns; gmin of 1e-11 mended the
   fast run and not the slow_hot one (runs outside CI of that first version,
   never committed, extracted core). That sequence is not the one to state,
   because PD then cannot be high while VDDD rises. PD is now held from before
   the supplies rise by a driver of the receiver's own, and every sequence
   runs at every corner.

   The fix is the stated sequence, with no change to the circuit: PD high
   while VDD and VDDD rise, released no sooner than 1 us after both are in
   range. Both supplies in 10 ns and in 5 us, and each supply 1 us before the
   other, hold 1.149 to 1.377 V at the five corners (rows startup_vce and
   startup_early_release, `signoff sim signoff/phase_shifter.toml startup
   --corner C --samples 0`, run outside CI on commit 40f6190 in a clean clone,
   extracted core). Waits shorter than 1 us were not run.
