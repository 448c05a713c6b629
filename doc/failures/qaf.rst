.. ==============================================================================
.. qaf.rst   attempts on the quadrature all-pass filter
.. ==============================================================================

===============================================
QAF design failures
===============================================

1. Design
=========

The filter is the differential all-pass network of Koh and Rebeiz,
"0.13-um CMOS Phase Shifters for X-, Ku-, and K-Band Phased Arrays",
Section III.A, scaled to 100 ohm differential. It uses two 650 pH inductors
(lumped model with Q = 15 at 24 GHz), two 151 ohm rppd resistors, two 137 fF
cap_cmim and two 0.6 pF input coupling cap_cmim. An rppd across each
inductor balances the I output against the Q output under the follower and
wire loads: 740 ohm on the schematic, and 360 ohm since the core is drawn
(see "Core design failures", section 10). The follower base level is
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
   * - In the whole chain the I state was 0.97 dB above the Q state at trim
       code 0, so the typical die trimmed at code -11 of -16 to 15 (states
       bench, typical, schematic).
     - The lossless network gives equal I and Q amplitudes for any R and C.
       The shunt capacitance at its four outputs (follower base and 8 fF of
       wire) lifts I by about 0.09 dB a femtofarad, while R and C move the
       balance by only about 0.01 dB an ohm or a femtofarad (nodal
       calculation with a Q = 15 inductor and 15 fF at each output).
     - A 740 ohm rppd across each inductor lowers I by the same amount. The
       states bench at typical then trims at code 0 with 0.03 dB left, S11
       improves from -16.6 to -19.4 dB, and the gain falls by about 1.4 dB.
   * - With the trim at code 0 the chain's quadrature (90 degree state against
       the 0 degree state) was 87.0 deg at slow and 98.6 deg at fast, and
       code 0011 reached -7.5 deg at slow and +10.5 deg at fast (states decks
       at each corner, trim code 0, schematic, run outside CI before commit
       75a2828).
     - Each trim code moves the quadrature by about 0.42 deg, so moving the
       trim from -11 to 0 raised it by about 4.5 deg at every corner.
     - R went from 147 to 151 ohm (l = 0.9 um). Code 0011 is then -8.9 deg at
       slow and +9.0 deg at fast in the same runs.

3. Results
==========

The figures below are from the schematic, run by the qaf_ac testbench at each
corner with the wire loads of the top level and 4 mA in each lower-pair tail
(the 45 degree state). The filter has the 740 ohm inductor shunts and 151 ohm
resistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 23 / 24 / 25 GHz (dB)
     - I/Q phase at 24 GHz (deg)
     - I and Q gain at 24 GHz (dB)
     - I minus Q (dB)
   * - typical
     - -19.6 / -21.3 / -23.0
     - 89.0
     - 1.73 / 1.97
     - -0.24
   * - slow
     - -22.3 / -24.6 / -27.6
     - 94.6
     - 1.57 / 1.60
     - -0.02
   * - fast
     - -17.0 / -18.3 / -19.5
     - 82.7
     - 1.96 / 2.39
     - -0.43

Moving the tails to 0 mA, or to 8 mA in the I cell and none in the Q cell,
changes the phase by less than 0.2 deg and the I minus Q gain by less than
0.04 dB in the same runs. The testbench's ideal follower sinks and lower-pair
tails load the outputs less than the core does, so its I minus Q gain sits
about 0.3 dB below the whole chain's. The balance is set on the chain (states
bench, trim code 0 at typical).
