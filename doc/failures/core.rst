.. ==============================================================================
.. core.rst   attempts on the drawn adder and DAC core
.. ==============================================================================

==========================
Core design failures
==========================

1. Steering split a
===================

The first DAC had 16, 24 and 40 units in its three groups (a = 0.2). The
schematic run of core_ac at typical put the 22.5 degree states 2.5 degrees
early and the 67.5 degree states 3.5 degrees late (2.2 degrees RMS). The
weak cell's tail sits about 80 mV above the strong one, and the long-channel
units gain about 2.5 % of current for every 100 mV of drain, so the weak
group carries more than its share on top of the gain law itself. Group 0 was
cut to 14 units and group 1 raised to 26, which gave 0.66 degrees RMS at
typical (core_ac, typical, schematic). At the slow corner the same deck still
gives 3.2 degrees RMS with the 22.5 degree states 3.5 degrees early, because
(R_E + r_e) I_T grows against V_T when cold.

2. Trim on the emitter degeneration
===================================

The ohmic emitter resistance of the Nx=4 lower pair is about 7 ohm of the
roughly 10 ohm that the gain law allows, so a switched series segment of
R_E would need switches far below 1 ohm. The trim was moved to switched
emitter-to-emitter branches (rppd, sg13_lv switch, rppd) that carry no DC.
With the emitters at about 0.4 V the 1.2 V switch gates have little
overdrive, so the switches were made half of each branch. The result reaches
-1.46 dB and +1.35 dB at codes -16 and +15 instead of about 2.5 dB, and the
phase of Q against I moves from 83.8 to 95.6 degrees over the code range,
because the cell phase depends on its degeneration (core_ac, typical,
schematic). The range and the phase cross term are open.

3. Operating point at the fast corner
=====================================

At ff, 2.6 V and 105 C the operating point of the whole core does not
converge from a cold start at most codes. Gmin stepping, source stepping and
the transient start all fail. The cell and the DAC each converge on their
own. Node sets on the bias lines, tails and outputs let code 0 converge in
core_ac, and the 45 degree state converge in a separate operating-point
probe. The 22.5 degree states still fail at this corner, so core_ac has no
fast-corner phase figure yet.

4. Quasi-saturated sign quads at slow_hot
=========================================

The states bench at slow_hot (schematic, Nx=1 quads) gave 1.68 dB RMS gain
error and 5.0 dB average gain. Its operating point in state 0000 shows the
cause. The I cell's full tail (6.2 mA, because the DAC sinks sit in triode at
a 0.19 V tail) passes through one Nx=1 quad device a side at 2.86 mA, above
the model's high-injection knee (ikf 2.25 mA). The on device then needs about
1.0 V of base-emitter voltage, so its emitter sits at 1.03 V, level with the
lower pair's base (1.035 V). The lower pair has no base-collector reverse
voltage left, and the off quad devices carry 0.21 mA.

The quads were raised to Nx=3 (ikf 6.75 mA, collector resistance about 35
ohm). The same bench at slow_hot then gave 0.68 dB RMS gain error and 6.2 dB
average gain, with 3.07 mA in the on device and 0.025 mA in the off one and
0.145 V of reverse base-collector voltage on the lower pair. Nx=2 gave 0.70 dB
and 6.5 dB, with 0.048 mA in the off device and 0.100 V of reverse voltage.
Nx=3 was kept for the room at the lower pair. The larger emitter node costs
the weak cell some phase. At typical, with the first filter, the states RMS
phase error rose from 1.03 deg (Nx=1) to 1.24 deg (Nx=2) and 1.58 deg (Nx=3),
with every state that holds a weak cell 1 to 2 deg late against state 0000
(states bench, typical, schematic).

5. Fixed degeneration below the minimum length
==============================================

The fixed degeneration was rppd at l = 0.42 um, under the kit's minimum
SalBlock length of 0.5 um (Rppd.e), which the PCell would clamp. It is now
l = 0.5 um and w = 22.3 um, which gives 8.97 ohm against 8.96 ohm before
(operating point of the two resistors alone, typical). Every other rppd in
the core and the filter is already 0.5 um long or more.

6. Trim centred at code -11
===========================

The states bench at typical (schematic) balanced the 0 and 90 degree states
at trim code -11, and at code 0 the I state was 0.97 dB above the Q state.
The core alone, with ideal quadrature drive (core_ac, typical, schematic),
balances at code 0 to within 0.003 dB, because both cells switch in exactly
16 trim units there. The offset therefore comes from the filter. Its follower
and wire loads lift the I output above the Q output (see the filter's
failure notes). After the filter was balanced, the states bench at typical
trims at code 0 (margin 15 codes) with 0.03 dB left.

7. States after these changes
=============================

The table below gives the states bench at each corner with the Nx=3 quads,
the 0.5 um degeneration and the balanced filter, trim held at the code found
at typical (schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - RMS phase error (deg)
     - Worst state (deg)
     - RMS gain error (dB)
     - Average gain (dB)
     - Worst S11 (dB)
     - Highest V_CE (V)
   * - typical
     - 0
     - 1.03
     - -1.55 (0001)
     - 0.33
     - 8.37
     - -19.4
     - 1.00
   * - slow
     - 0
     - 4.59
     - -8.86 (0011)
     - 0.53
     - 7.43
     - -21.9
     - 0.98
   * - fast
     - 0
     - 4.55
     - +8.98 (0011)
     - 0.46
     - 8.55
     - -16.9
     - 1.21
   * - slow_hot
     - 0
     - 4.01
     - +7.77 (0100)
     - 0.60
     - 4.99
     - -17.0
     - 1.09
   * - cold_high
     - 0
     - 4.55
     - -8.81 (0011)
     - 0.52
     - 7.85
     - -21.9
     - 0.98

The highest V_CE at fast belongs to the followers. The quads stay under
0.83 V and the lower pairs under 1.18 V there. Code 0011 at slow and fast
holds both the filter's quadrature spread (code 0100 is -4.5 deg at slow and
+7.1 deg at fast) and the weak cell's gain law at the temperature extremes
(section 1).

Over the 30 fixed-seed mismatch samples at typical (states bench, schematic),
each die trims between codes -8 and +9 (mean -0.2, standard deviation 4.1
codes), so every sample stays 6 codes or more from either end of the range
and leaves at most 0.04 dB of I/Q imbalance. The worst sample (sample 6, code
-6) gives 4.64 deg RMS phase error with code 0011 at -6.9 deg, and the worst
RMS gain error is 0.43 dB. The samples with the largest phase errors trim at
negative codes, because each code also turns the quadrature by about
0.42 deg.

8. DAC via stacks off the drawing grid
======================================

The first drawing of the DAC block failed the kit's DRC on the grid rule
(3.1) with 2,560 Via1 cuts, 2,560 Via2 cuts and 128 Metal2 shapes off the
5 nm grid (DRC of the dac cell drawn alone, layout). The via bars along the
vss buses, the drain buses and the switch buses split their length into equal
stacks, so the stack centres fell on arbitrary nanometres, and the cuts at
0.205 um either side of a centre left the grid. The centres are now rounded
to 10 nm. The same cell then passed DRC with no errors, and LVS matched with
the 88 shorted dummy units dropped.

9. Drawn VGA cell
=================

The first drawing of the gilbert_vga cell failed LVS with xp split in two.
The Metal3 drop from the lower pair's collector ended at the lower edge of the
xp bus, while the via stack on the bus sat 10 nm inside that edge, so the two
pieces of Metal3 never met. Every drop now runs over the full height of the
bus that it joins.

The kit's via stack PCell widens the column pitch from 0.41 um to 0.48 um in
arrays of more than three rows and three columns (V2.b1). Arrays sized at the
narrow pitch grew past their boxes and overlapped the stack beside them (V2.a,
V2.b), and stack centres halfway between grid points broke the 5 nm grid. The
cell now sizes its arrays at the wide pitch and rounds their centres to the
grid. The trim switches sat up to 40 um from the ties under the vss rail,
against 20 um in the latch-up rule LU.b, so each switch has a ptap1 of its
own under its gate line.

Magic's extraction of the cell alone then showed more wiring capacitance on
the p nets than on the n nets, because every control line enters at the outer
edge, which is the p side. The input line bp ran 0.3 um from the fp strap, the
trim gate lines ran beside the p emitter plates only, and sn ran 0.3 um from
the xp bus. The input lines were moved 2 um clear of the fp strap, the sign
lines 0.9 um clear of the buses, and the trim gate lines and nfol now cross
the whole cell, so both emitter nodes see them. The table below gives the
wiring capacitance of each pair (Magic extraction of the gilbert_vga cell
alone, extracted).

.. list-table::
   :header-rows: 1

   * - Pair
     - Before, p (fF)
     - Before, n (fF)
     - After, p (fF)
     - After, n (fF)
   * - op, on
     - 6.70
     - 6.71
     - 6.94
     - 6.95
   * - fp, fn
     - 17.20
     - 14.30
     - 15.39
     - 14.69
   * - ep, en
     - 61.09
     - 56.42
     - 61.77
     - 61.41
   * - bp, bn
     - 12.83
     - 10.77
     - 10.80
     - 10.77
   * - xp, xn
     - 22.50
     - 16.09
     - 19.13
     - 14.73

The sign quad is drawn as one row, q1 q3 | q4 q2, so that op and on never
cross. The xp bus therefore joins the two end devices across the whole row,
while the xn bus joins only the middle two, and xp keeps about 4 fF more than
xn. The quad emitters are low-impedance nodes (about 7 ohm at full current,
26 ohm at 1 mA), where 4 fF places a pole above 1 THz.

10. Trim at the end of its range with the extracted core
========================================================

With the core drawn and extracted, the states bench at typical chose trim
code -16, the end of the range, with 0.11 dB of I/Q gain difference left and
an RMS phase error of 3.38 deg (states bench at typical, run outside CI on
commit 043fb6c, extracted core with Magic's netlist, filter shunt 740 ohm). The extraction was exactly symmetric between the I and Q
cells, so the cause lay in the filter. The core's input wiring loads the
four filter outputs with about 12 fF each and 3.9 fF between ip and in,
against the 8 fF of the earlier estimate, and this load lifts I above Q.

The layout was mended first. In the VGA cell the return of the bp line ran
1 um from the bn line. With 2 um between them and the two inputs 4 um apart,
the ip to in coupling fell to 1.65 fF and each input to 10.7 fF, and the trim
moved to -14 (3.33 deg, the same bench run outside CI with `signoff sim` on commit cdf4ec0). The estimates of wires.spice now cover only the
routes outside the core, so the ndac and nfol lines dropped from 40 and
30 fF to 12 fF, as the lines inside the core are extracted.

The filter's shunt across each inductor was then lowered. The table below
gives the states bench at typical on the extracted core (Magic's netlist),
run outside CI with `signoff sim` on copies of commit cdf4ec0 with only the length of that rppd
(1 um wide) changed.

.. list-table::
   :header-rows: 1

   * - Shunt length (um)
     - Trim code
     - RMS phase error (deg)
     - Average gain (dB)
   * - 2.6 (740 ohm)
     - -14
     - 3.33
     - 5.91
   * - 2.2
     - -12
     - 2.82
     - 5.76
   * - 1.9
     - -10
     - 2.43
     - 5.61
   * - 1.6
     - -7
     - 2.06
     - 5.42
   * - 1.2
     - -2
     - 1.83
     - 5.03
   * - 0.9
     - 3
     - 1.87
     - 4.57
   * - 0.7
     - 8
     - 1.98
     - 4.11

The shunt is now 1.1 um long (about 360 ohm). The quadrature resistor xr1
was not re-centred between slow and fast for the extracted core.

11. Transient benches three times slower on the extracted core
==============================================================

Magic extracts every finger of a multi-finger MOS as a device of its own and
keeps the 88 shorted dummy units of the DAC, so the extracted core held 554
MOS against the schematic's 110. In the first CI check with the drawn core
(commit a7661d8, stopped before its end) function_short at typical took
17.3 minutes against about 5 minutes on the schematic, and function at
typical was still running after 22 CPU-minutes, which would have taken the
check well past its budget of 150 CPU-minutes.

`make layout` now passes Magic's netlist through pewter_steer.merge, which
joins the fingers of each schematic device into one instance with its widths,
junction areas and perimeters added and ng counted, leaves out the dummies and
keeps every capacitor. The 80 single-finger DAC units stay 80 devices, so
each keeps its own mismatch. The macro's configuration simulates this netlist
through its extracted key, and signoff compares it with the schematic and with
Magic's capacitance in every run. function_short at typical then took 7.4
minutes of wall time on a loaded machine (6.4 CPU-minutes with the
extraction, run outside CI on the tree of commit 6b7ac1f). The states bench at
typical gave trim code 0 and 1.81 deg on the joined netlist (run outside CI on
the same tree) against code -1 and 1.85 deg on Magic's own (CI check of
a7661d8), both extracted.

12. Average gain at slow_hot
============================

The average gain at slow_hot stays about 3.5 dB under the other corners
(1.07 dB against 3.69 to 4.85 dB, states bench, extracted core, commit
912f975). It is not caused by the DAC headroom. Giving the DAC units 30 mV of
saturation margin there moved the average gain from 1.069 to 1.065 dB (states
bench, extracted core, commit 69c5e1c). The gap follows the npn13G2 library.
In bias_stack.sp at slow_hot (schematic core, commit 76a8131) state 0000 gives
-3.31 dB with wcs, -1.63 dB with typical and -0.27 dB with bcs npn13G2 models,
the rest of the corner kept, against 0.54 dB at typical. The headroom change is
described in "Bias block: design failures and results", section 2.10.

13. Wiring capacitance of the first RF redraw
=============================================

The first redraw for the drawn core's RF details put the emitter networks
beside the lower pairs, split each sign quad device into two Nx=2 halves in
a cross-quad (rows q1 q2 q3 q4 and q4 q3 q2 q1), gave each cell a capacitor
over its quad, and took both output ports out on the cell's inner side. It was
DRC- and LVS-clean, but the states bench at typical on its extraction gave
3.40 deg RMS phase error, 1.76 dB average gain and trim code -5, against
1.75 deg, 4.67 dB and code 0 before (run outside CI, `signoff sim
signoff/phase_shifter.toml states --corner typical`, on the working tree
after commit 0c9fdaf, extracted). Magic's extraction showed why.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - First redraw (fF)
   * - Quad emitters xp, xn
     - 19.1, 14.7
     - 42.5, 39.3
   * - Outputs outp, outn
     - 38.3, 43.8
     - 75.7, 72.2
   * - outp to outn
     - 5.1
     - 19.5
   * - Inputs ip, in
     - 10.7, 10.7
     - 12.8, 14.1

The capacitor's bottom plate lay on Metal5 over the quad's Metal4 emitter
drops, and in every column an xp drop ran beside an xn drop. The output ports
stood side by side, and the two output lines of the core were 1.5 um apart.
The base feeds were 1.2 um wide, which loaded the filter and moved the trim.

An intermediate drawing, with the capacitor already under the followers and
the feeds narrow again, gave 2.62 deg and 2.83 dB. Its extraction was rerun
with one group of capacitances scaled at a time (the states bench of the
routes configuration, typical, run outside CI on that working tree). Scaling
the quad emitter nodes by 0.55 moved state 0001 from -4.43 to -3.16 deg, while
scaling the outputs by 0.6 or the follower emitters by 0.65 moved it by less
than 0.15 deg. The quad emitter nodes set the phase of the weak cell, and the
outputs set the gain.

The capacitor was moved under the followers, over the emitter network, whose
low impedance does not mind the plate. The quad rows became q1 q3 q4 q2 and
q2 q4 q3 q1, which keeps every half point-symmetric about the quad's centre and
gives each column one emitter node (xp in the outer columns, xn in the inner
ones), so no xp drop runs beside an xn drop. The output buses are narrow where
they carry one half device, the op bus runs past the end of the on bus to its
riser, the core's output lines are 2.4 um wide and 3 um apart, and vcf runs on
TopMetal1 along the cells' top with its resistor beyond the output lines. The
base feeds went back to 0.6 um.

After these changes the extraction gives 20.4 and 19.0 fF on xp and xn, 55.9
and 56.8 fF on the outputs and 11.4 and 11.8 fF on the inputs. The states
bench at typical gives 2.09 deg, 3.12 dB and code -3 (run outside CI on the
tree of commit d3277bb, extracted), and at slow 3.82 deg with the worst of the
30 mismatch samples at 7.38 deg (sample 11) and every sample at least 3 codes
from the end of the trim range (run outside CI, `--samples 30`, same tree).
The gain stays about 1.5 dB under the old drawing. Part of it is the devices
themselves: with the quads at two Nx=2 halves the schematic gives 6.78 dB and
1.50 deg at typical, against 7.47 dB and 1.36 deg with one Nx=3 device (both
`--schematic`, run outside CI). The rest is the interleaved collectors of the
cross-quad, which every common-centroid arrangement of the quad needs.

14. Quad halves without names in the extraction
===============================================

With each quad device drawn as two PCells and written as two instances in
the schematic, signoff's extraction joined each pair into one device with
Nx=4 and gave it a number instead of the schematic's name (X591 and so on).
The power bench probes every npn13G2 by its schematic name, so it could not
have read the quads. Each quad device is now one instance with m=2 in the
schematic. LVS still matches the two drawn halves, and the extraction keeps
the names (Xvi_xq1 and so on).

15. Corner figures after the RF redraw
======================================

The signoff run of commit 3b500b6 (CI check, extracted core) met every row,
but the redraw moved the corners against the run of commit 9c19c57 on the
earlier drawing. The RMS phase error went from 1.75, 3.99, 4.70, 4.44 and
3.97 deg to 2.08, 3.82, 5.06, 5.02 and 3.77 deg (typical, slow, fast,
slow_hot and cold_high), and the average gain fell by 1.2 to 1.5 dB at every
corner, to -0.40 dB at slow_hot against the -4 dB limit. Code 1011 reaches
+10.31 deg at fast, 0.31 deg over the plan's 10 deg line for a single state,
while the function rows' half-step window of 11.25 deg still holds. The
worst mismatch sample at slow improved from 8.48 to 7.38 deg, because the
typical die now trims at code -3 and the samples' codes run from -13 to 4
instead of -14 to 6.

The gain follows the output capacitance of the cross-quad and the quads'
four emitters (section 13). The hot corners lose phase in the states with
a weak I cell (1011 and 0011), where the filter's quadrature at bcs passives
adds to the weak cell's lag, as design review R19 describes. The line for a
single state stands in signoff/pending until the filter is re-centred
between its passive extremes (R19).

16. Current density and slips caught while drawing
==================================================

The current-density table caught two faults in the redraw before any run.
The tail spreader carries half the tail current on Metal2. It was first
drawn 2.0 um wide, about the kit's 2 mA/um at the estimate of the time
(4.3 mA), and was made 2.8 um. The kit's
via_stack PCell holds one TopVia1 whatever its size, so the 4x3 stack that
fed the vcf line from the follower resistor put 4.58 mA on one cut, 3.3 times
the kit's 1.4 mA. The table had counted the stack's twelve Via3 cuts for every
layer. The feed is now four stacks, at 0.82 of the figure, and the Drawer
refuses a stack record up to TopMetal1 unless its TopVia1 is recorded apart
(tests/test_layout_core.py).

LVS and DRC caught the drawing slips of the redraw, each mended in the
script.

- The row 1 emitter jogs ended short of the emitter's via pad, so four quad
  halves had open emitters and left a Metal4 notch (M4.b).
- Two via arrays overlapped on the same bus (V2.a, V2.b).
- The two output lines crossed when the inner ports' line was not the lowest.
- A substrate tie's stack landed in the outp load's vdd riser and shorted vdd
  to vss.
- The row 0 sign lines were placed from the lower emitter bus after the buses
  changed places, and shorted sn to both buses.

The tables in the datasheet come from the drawing of commit 6da444e, after
these changes.

17. Trim that turned the quadrature
===================================

Across the mismatch samples the 90 deg state followed the die's trim code at
about 0.4 deg a code, so a die that trimmed at code -13 carried about 4 deg of
quadrature error from the trim alone (R17). The trim_phase block bench
(schematic core, ideal quadrature drive, run outside CI with
`python3 benches/blocks/trim_phase.py CORNER` on commit 21c3d97) gave the
cause. In the I cell at typical the emitter network measured 8.07 - j2.37 ohm
at code -16, 4.83 - j0.56 ohm at code 0 and 3.46 - j0.17 ohm at code 15. An
off switch left its junction and overlap capacitance (about 4 fF a unit a
side) on the emitters through its rppd, so the network lost capacitance as
it gained conductance. The phase from the lower pair's base to its emitter
current fell from +3.07 to -2.46 deg over the range, and the base phase by
1.3 deg more. The slope was 0.41, 0.34 and 0.38 deg a code at typical, slow
and fast.

The attempts, all at typical with the same core and drive (the ideal
capacitors and switches were bench copies of the cell, not kept):

.. list-table::
   :header-rows: 1
   :widths: 45 15 15

   * - Change
     - Slope (deg a code)
     - Gain step (dB a code)
   * - None (switch 8 um a unit)
     - 0.404
     - 0.098
   * - Ideal capacitor across each rppd half, 5 to 100 fF a unit
     - 0.39 to 0.33
     - 0.10 to 0.12
   * - Ideal switched capacitance, 40 fF a unit a side, 8 um switch
     - 0.208
     - 0.130
   * - Switch 2 um a unit, no capacitor
     - 0.130
     - 0.062
   * - Switch 4 um a unit, ideal switched 20 fF a unit a side
     - 0.030
     - 0.112
   * - Switch 3.25 um a unit, NMOS capacitor 1.5 x 1.5 um a unit a side
     - 0.050
     - 0.121

A capacitor across the rppd halves works through the switch's on
resistance (about 150 ohm for 8 um at 1.2 V on the gate), which is most of a
unit's branch, so it cannot lead the branch's admittance far enough. The
off-state capacitance had to go first, by a narrow switch, and the unit
needed capacitance that appears only while it is on. An NMOS whose source
and drain sit on the emitter and whose gate is the branch's own gate line
does that: 28 fF inverted and 3.7 fF off for 2 x 1 um at 1.2 V (a C-V deck
at typical, run outside CI and not kept). The design keeps the 3.25 um switch and 1.5 x 1.5 um
capacitors, at 0.059, 0.089 and 0.087 deg a code at typical, slow and fast on
the block bench, and 0.057, 0.028 and 0.058 deg a code in the states bench
(schematic, signoff sim on commit a7e390a). Wider capacitors moved the slow
corner's slope up and the typical one down, so 1.5 um is the middle of the
three corners, not a free choice.

The capacitors cost the states with both cells on some phase: the three
mixed states of the first quadrant lag by 3.2, 3.2 and 1.7 deg at typical
with ideal drive, against 2.2, 2.0 and 1.4 deg before (core_ac block bench).
With the emitter network's time constant (about 4 ps at code 0) above the
lower pair's own, a cell at half current lags its full-current phase, where
before it led by 0.5 deg. That part is left in the law and is counted in the
corner figures.

On the extracted core the 3.25 um switch gave 0.139, 0.112 and 0.134 deg a
code at typical, slow and fast (states bench, drawing of commit 0210251),
because the drawn gate lines add about 13 fF of fixed capacitance to each
emitter. The switch went to 2.5 um a unit, which gave 0.076, 0.054 and
0.074 (commit 8ee9c91). A 16-unit capacitor drawn as one 24 um device has
about 9.3 ohm of gate poly, which a bench copy showed as a 2 deg step where
the 16-unit branch switches, so every capacitor is now at most four units
wide (commit 706c009, 0.081, 0.059 and 0.078 deg a code, extracted).

18. Corner spread of the phase error
====================================

Design review R19 and the project row rms_phase_error_margin ask for 3.5 deg
RMS at every corner. One-factor runs at typical (schematic, signoff sim with
added corners, run outside CI on commit 01d9148) split the spread by a fit of
each corner's 16 states to a quadrature error, an I/Q gain ratio and a
weak-cell weight error:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15

   * - Factor against typical
     - Quadrature (deg)
     - Weak-cell weight
     - RMS (deg)
   * - None (typical)
     - -3.1
     - -2.4 %
     - 2.77
   * - rppd and MIM at bcs
     - +2.6
     - -3.2 %
     - 2.90
   * - rppd and MIM at wcs
     - -8.2
     - -1.6 %
     - 5.51
   * - 105 C
     - -3.0
     - -10.5 %
     - 3.19
   * - -40 C
     - -3.4
     - +8.3 %
     - 3.02
   * - MOS ff and ss
     - -2.8 and -3.5
     - -1.6 and -3.2 %
     - 2.56 and 3.02
   * - npn13G2 bcs and wcs
     - -3.6 and -2.8
     - -6.6 and +1.6 %
     - 3.09 and 2.68

The passives set the quadrature and the temperature sets the weak cell's
weight. The filter's quadrature follows its branch resistance at about
-5.45 deg for +10 %, the same at every omega squared LC, because an all-pass
branch at quadrature holds R = omega L + 1/(omega C) and only the capacitor's
share falls above resonance (a calculation of the ideal filter). At the
passive extremes that alone is about 0.63 x 5 deg = 3.2 deg RMS. The fit's
residual, mostly the lag of the states with both cells on, is about 1.8 deg
at typical on the extracted core before the phase-neutral trim and 2.4 deg
after it (section 17).

The attempts:

1. Fixed degeneration in rsil (10 x 11.3 um, +3100 ppm/K) in place of rppd,
   so that it follows V_T. At -40 C the weak-cell weight moved from +8.3 % to
   +7.2 % and the slow corner went from 6.15 to 6.33 deg (schematic). The
   trim branches and the devices' own emitter resistance carry most of the
   AC degeneration, so the fixed resistor's coefficient hardly reaches the
   law. Dropped.
2. The filter further above resonance, omega squared LC about 3 (L 792 pH,
   C 167 fF), which cuts the capacitor's share of the quadrature. The 90 deg
   state's spread from slow to fast went from 11.4 to 10.2 deg (schematic,
   commit a7e390a), at 0.6 dB less gain. Kept.
3. The filter re-centred between its passive extremes by its branch
   resistance, 0.52 deg for each 1 % (schematic). On the extracted core the
   90 deg state then sits at +2.8 deg at typical, -0.6 deg at slow and
   +6.6 deg at fast, and the RMS phase error is 2.84, 4.08, 4.71, 4.79 and
   3.91 deg at typical, slow, fast, slow_hot and cold_high (signoff sim on
   commit 8ee9c91, extracted), against 2.08, 3.82, 5.06, 5.02 and 3.77 deg
   before this revision. In a linear estimate from the same states, no shift
   of the quadrature alone brings every corner under 4.4 deg.

The row stays unmet, with its best figure in signoff/pending. Holding it
needs a quadrature network whose phase does not follow the absolute
resistance (a polyphase stage, for example) and a weak-cell weight that holds
over temperature, such as a tail with a share that follows absolute
temperature, which the bias block does not have.

19. Rows lost in the CI check of commit 560b3f4
================================================

The CI check of commit 560b3f4 (clean clone, extracted core) ended in SIGNOFF
FAIL for phase_shifter.toml, with three causes.

The model's filter fit ran away at four corners (rbias to 4e20 ohm), because
its start values still described the filter at omega squared LC about 2.
The start moved to the filter as built (790 pH, 170 fF, 180 ohm, 350 ohm
across the inductor), and the unit test's synthetic filter moved with it, to
the same 10 to 25 % from the start in each element as before. The model bench
then fitted at every corner (signoff sim, run outside CI on the tree of
commit 560b3f4 with that change).

The worst of the 30 samples at slow reached 8.13 deg (sample 4) against the
project row's 6.5. The same circuit before its capacitors were split into
pieces gave 5.93 deg at worst (sample 19, commit 8ee9c91). The pieces are
extra devices, so every sample after them takes other random draws, and the
two runs are different sets of dies. In sample 4 the 90 deg state sits at
-7.88 deg, and the contributors bench with mismatch in the followers alone
puts it at -6.78 deg (make contributors' bench, seed 4, run outside CI). The
kit draws one 10 % area factor for each npn13G2 instance, and each follower is
one Nx=1 device at 1 mA, near half its knee current, where its phase at
24 GHz follows its area. Followers at a lower current density, as separate
instances, are the next attempt. The row stands in signoff/pending after two
attempts (the phase-neutral trim, section 17, and the split capacitors).

Code 1010 of the four-code transient lay 3.24 deg from its own AC phase at
slow_hot, against 3 deg (1.67 deg from ideal). The same code sits 2.3 to
3.2 deg from its AC phase at every corner, and the other three codes 0.1 to
1.9 deg, against 2.51 deg at worst before the trim's capacitors. On the
schematic core at slow_hot the code lies 1.87 deg from its AC phase with the
capacitors and 1.77 deg with them removed (function_short, signoff sim
--schematic, run outside CI on commit 6c88b90, the second with a copy of the
cell), so the capacitors themselves are not the cause, and the difference
comes with the drawn core. The cause was not found in that revision, and the
locked row function_corners stood in signoff/pending.

The cause lay in the function bench and not in the circuit. The bench
integrated with the trapezoidal rule damped by xmu 0.4, and the simulator's
own error control chose the steps through the tone. The damping makes the
error first-order in the step, and the four-code transient at typical lay
0.4 to 2.5 deg and 0.9 to 1.2 dB from AC, by an amount that follows each
state's output network. Halving the bench's largest step, from 20 to 10 ps,
moved no phase by more than 0.014 deg and no gain by more than 0.008 dB,
because that bound did not set the steps. A step check that does set them,
with a corner of the tone's envelope every 20 ps and then every 10 ps in the
reading windows (the simulator lands on each), moved gains by up to 0.155 dB
and phases by up to 0.137 deg, against 0.05 dB and 0.2 deg. With the undamped
rule and corners every 4, 2 and 1 ps, code 0000 moved 0.378 deg from 4 to
2 ps, and no code moved more than 0.090 deg and 0.022 dB from 2 to 1 ps. A
largest step of 1 and then 0.5 ps over the whole run, undamped, moved code
0000 by 0.244 deg, and the 0.5 ps run took 510 s against 164 s with the 2 ps
corners. These are
runs outside CI of the four-code transient at typical, each deck written by
an exploration copy of the bench on the tree of commit 276c1ba, extracted
core. The bench now runs undamped with a corner every 2 ps in each reading
window, and the step check stands as the project rows function_step_phase
and function_step_gain at typical. In the CI check of commit 16f0736 the
four-code transient holds every code within 0.46 deg of its AC phase at the
five corners, code 1010 at slow_hot within 0.19 deg, and function_corners
holds; the step check gives 0.090 deg and 0.022 dB.

20. Extraction and drawing slips of the trim capacitors
========================================================

Magic lists a MOS whose drain and source are one net (the trim's emitter
capacitors) with one strip's area on the drain and, on the source, the whole
net's Metal1 area or nothing. The first extraction of the capacitors put
127.7 um2 and 643 um of junction on each emitter node instead of the drawn
33.7 um2 and 207.5 um, about 0.1 pF too much at zero bias, which LVS does not
see. merge.py now gives such a device its drain's figures on its source,
which holds for single-finger devices as drawn (tests/test_merge.py).

When the trim rows grew, the cell's height moved by 5 nm and the core's via
fills, which are centred on a 10 nm grid, fell to 2 x 2 cuts on the load and
follower-resistor feeds, 2.86 times Via1's figure on vcf. The current-density
table caught it. The trim rows now start on a 10 nm grid, so the cell's
height stays on it. The fill routine itself still rounds its centres.

21. DAC parts out of reach of a substrate tie (latch-up rule LU.b)
===================================================================

The drawing of commit 75faa8a tied each 30 um DAC unit only at its source
end, at the vss bars, so the drain half of every unit in both active rows lay
up to 31 um from a tie, and the upper steering devices ended 26 um above the
row of ties under the switch buses: 90 parts of N+ Activ beyond the rule's
20 um, in the core and in the dac cell alone. The kit's deck keeps an N+
shape when any part of it lies within reach of a tie, so signoff's DRC passed
them. A ptap1 0.3 um wide now runs along every gap between two columns of
units, taken on Metal1 to the vss bar, and ties stand on the centre line,
between the steering groups and past the outer groups (commit a3224dc).
tests/test_layout_core.py asks the rule of every part of N+ Activ in the core
and both blocks. The drain buses carry 23 to 64 fF more wiring capacitance,
and in the CI check of a3224dc the wake-up moved by 0.1 ns at typical and
cold_high (extracted core).
