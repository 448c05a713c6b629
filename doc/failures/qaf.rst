===============================================
QAF design failures
===============================================

1. Design
=========

The filter is the differential all-pass network of Koh and Rebeiz,
"0.13-um CMOS Phase Shifters for X-, Ku-, and K-Band Phased Arrays",
Section III.A, scaled to 100 ohm differential. It uses two 650 pH inductors
(lumped model with Q = 15 at 24 GHz), two 151 ohm rppd resistors, two 137 fF
cap_cmim and two 0.6 pF input coupling cap_cmim. The follower base level is
fed through 2.1 kohm rppd resistors at the two input nodes.

2. Failures
===========

The failures met while sizing the filter are listed in the table below with
their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Sized at resonance (600 pH, C for resonance at 24 GHz, R equal to
       twice the square root of L/C), a nodal calculation of the ideal
       network (no follower load, R and C each 10% high or low) gave
       98.1 deg at slow and 80.9 deg at fast.
     - R and C move together at the corners while L is fixed. Near
       resonance the phase term wRC / (1 + w^2 LC) moves about 1.5 times as
       fast as R and C do.
     - The filter runs above resonance (w^2 LC about 2 at 24 GHz), where that
       factor falls towards 1. R was lowered to restore quadrature, centred
       between slow and fast, and the input coupling capacitor cancels the
       inductive input that results.
   * - The three load states of the testbench printed identical figures.
     - In an ngspice control block, ``if $state eq 'off'`` compares vectors,
       not words, so the ``alter`` lines never ran.
     - The state name is tested with ``strcmp``.
   * - C sized for 10 to 20 fF of follower base capacitance would have put
       the quadrature several degrees low.
     - The npn13G2 follower (Nx=2, 1 mA) driving a lower pair shows only
       4.3 fF at 24 GHz, and a negative input conductance of about
       -0.24 mS (schematic, one-off AC run of one follower and its lower-pair
       device at typical with 4 mA of tail).
     - The cap_cmim was sized against the simulated follower load. The
       negative conductance leaves the I gain 0.1 to 0.2 dB above the Q gain,
       which the gain trim removes.

3. Results
==========

The figures below are from the schematic, run by the qaf_ac testbench at each
corner, with 4 mA in each lower-pair tail (the 45 degree state).

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 23 / 24 / 25 GHz (dB)
     - I/Q phase at 24 GHz (deg)
     - I and Q gain at 24 GHz (dB)
     - I minus Q (dB)
   * - typical
     - -18.3 / -18.2 / -17.8
     - 90.4
     - 2.80 / 2.65
     - 0.15
   * - slow
     - -21.7 / -21.0 / -20.1
     - 96.6
     - 2.38 / 2.17
     - 0.21
   * - fast
     - -15.6 / -15.7 / -15.6
     - 83.4
     - 3.32 / 3.22
     - 0.10

Moving the tails to 0 mA, or to 8 mA in the I cell and none in the Q cell,
changes the phase by less than 0.1 deg and the gains by less than 0.03 dB in
the same runs. Wire capacitance at the follower bases is not in these runs.
With 5 fF added at each of the four outputs, the quadrature at typical falls
from 90.4 to 88.9 deg and the I minus Q gain rises to 0.63 dB (schematic, a
one-off copy of the qaf_ac testbench, typical), so the 137 fF cap_cmim must
be re-centred once the wire loads are known.
