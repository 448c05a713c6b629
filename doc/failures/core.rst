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
