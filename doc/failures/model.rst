.. ==============================================================================
.. model.rst   attempts on the behavioural model and its fits
.. ==============================================================================

===============================================
Behavioural model design failures
===============================================

1. Design
=========

The Verilog-A model of the phase shifter is compiled with OpenVAF and holds
the differential all-pass network of Koh and Rebeiz, "0.13-um CMOS Phase
Shifters for X-, Ku-, and K-Band Phased Arrays", Section III.A and Fig. 3(d),
the weighted adder of the two cells, a soft limit per cell and the output
pole. Every reactance is a ``ddt()`` on a node or a branch, because OpenVAF
has no laplace filters. The model bench (``python3 -m pewter_steer.model``)
fits every parameter at the run's own corner from three block simulations and
then compares the model with the whole transistor circuit. Trim code 0 is used
in the blocks, the model and the whole circuit. The fits are in
``pewter_steer/model_fit.py``; the block decks, the model card, the model and
transistor runs and the bench are in ``pewter_steer/model.py``, which also
keeps the names that ``pewter_steer/compression.py`` uses through it
(``model.FitError`` among them).

The block simulations and the parameters fitted from them are listed below.
The blocks take their instance lines from the top level, so they are wired
exactly as the macro is.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block simulation
     - Measured
     - Fitted parameters
   * - Filter from the 100 ohm source into the core at code 0010, AC from
       12 to 36 GHz
     - Differential voltages at the pins and at the I and Q outputs
     - ``cpin``, ``cin``, ``rbias``, ``lind``, ``rind``, ``cwind``,
       ``rbranch``, ``cbranch``, ``cfollow``, ``gfollow`` (Levenberg-Marquardt,
       at most 300 steps)
   * - Core driven at the follower bases, AC at 24 GHz: the steer words of
       the code table (111, 110, 100, 001, 000) with both signs, and the
       DAC's other words (101, 011, 010) with sign 0
     - Each cell's complex gain and its share of the quad current, read
       after the state's first AC analysis
     - ``group0`` to ``group2``, and per cell the law
       1/w(x) = a/x + b + c x + d/x^2 (``ia_re`` to ``qd_im``)
   * - Core output with a differential test current, AC from 2 to 40 GHz
     - Differential output impedance
     - ``rload`` and ``cout`` (the bench's 50 fF taken out)
   * - I cell at full share (steer 111) and at half share (steer 100),
       a 24 GHz tone at the follower bases in series with ``vbase``, eight
       drive levels from 5 mV to 0.36 V differential peak, a 0.4 ns transient
       at 1 ps each
     - Fundamental of the differential output over the last four periods
     - ``vlim``, the input-referred level of tanh limiting at full share,
       and ``plim``, its share law

The weight of a cell is its gain over the fitted output load. Its law has four
complex terms: a/x is the emitter resistance, which falls as the tail current
rises, b the degeneration, c x the loss of gain towards full current, and
d/x^2 the charging of the emitter node's capacitance (the drawn wiring's among
it) through that emitter resistance, which turns the weight's phase at low
share. The law is fitted by linear least squares on the relative miss (each
share's row scaled by its weight) over every conducting share (above 0.05):
0.175, 0.325, 0.5 (twice, steer 011 and 100), 0.675, 0.825 and 1 for each
cell, six distinct shares for four terms. The fit needs more distinct
conducting shares (more than 0.01 apart) than the law has terms, because
four terms pass exactly through the four conducting shares that the code
table alone gives a cell, and it fails where the law misses a weight by more
than 1 %. The sign is checked at the code table's steer words, where both signs
are simulated.

Each cell's current is ``isat tanh(drive / isat)``, where ``drive`` is the
complex weight applied at 24 GHz through the input and its time derivative,
and ``isat`` is the magnitude of the cell's weight at its share times its
input limit, ``vlim`` (x w(1) / w(x))^``plim``, w(1) taken with all four
terms. For each of the two tone runs a tanh level is chosen so that the
fundamental of ``tanh(a sin wt)`` compresses as the run does, over every
level within 3 dB of compression (golden-section search, the fit fails
beyond 0.5 dB): the full-share level is ``vlim``, and ``plim`` follows from
the half-share level (failures below).

The input 1 dB compression point comes from transients of the model alone, one
source level at a time: -50 dBm for the small-signal gain, -35, -30 and
-25 dBm, then from -20 to +10 dBm in 1 dB steps.

The compression bench (``python3 -m pewter_steer.compression``) fits the model
in the same way and then sweeps a 24 GHz tone through the whole transistor
circuit in state 0010, with the 100 ohm source and the 50 fF loads of the
states bench, at -40 and -30 dBm and from -20 to -6 dBm on the model's 1 dB
grid. Both compression points are found by the same routine on available
source power.

2. Results
==========

The figures below come from the model bench, run through the sign-off tool
with ``--samples 0`` on commit 44ef06b (``signoff sim signoff/phase_shifter.toml
model --corner NAME --samples 0``), with the core simulated as extracted from
its layout (``make layout``) and the other blocks as schematics. The phase
difference compares the model with the transistors at the same corner. The
compression point comes from the model alone, and the limits from the core's
tone runs. The weight miss is the worst relative miss of the law over a
cell's seven conducting shares (the I and Q cells give the same figure, as
their shares mirror). CPU time is user and system time of the whole run, two
corners at a time on the 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 13 15 15 13 15 15 14

   * - Corner
     - Phase difference, RMS (model against transistors)
     - Input P1dB, worst state (model)
     - Weight miss
     - ``vlim`` at full share, half-share limit, ``plim``
     - Limit miss, filter residual
     - CPU time (wall)
   * - typical
     - 0.179 deg
     - -10.85 dBm
     - 0.062 %
     - 0.2846 V, 0.1949 V, 0.96
     - 0.07 dB, 0.010
     - 173 s (185 s)
   * - slow
     - 0.154 deg
     - -10.70 dBm
     - 0.079 %
     - 0.2848 V, 0.2012 V, 0.77
     - 0.22 dB, 0.008
     - 248 s (255 s)
   * - fast
     - 0.210 deg
     - -10.78 dBm
     - 0.050 %
     - 0.2718 V, 0.1943 V, 1.00
     - 0.07 dB, 0.012
     - 229 s (234 s)
   * - slow_hot
     - 0.081 deg
     - -9.07 dBm
     - 0.207 %
     - 0.2811 V, 0.2358 V, 0.42
     - 0.13 dB, 0.009
     - 244 s (257 s)
   * - cold_high
     - 0.146 deg
     - -10.66 dBm
     - 0.077 %
     - 0.2928 V, 0.2022 V, 0.81
     - 0.21 dB, 0.008
     - 200 s (212 s)

The phase difference meets the specification's limit of 2 deg at all five
corners, well inside the plan's budget of 2 deg (filter fit 1, weights 0.5,
loading 0.5). The input P1dB misses the stretch figure of -3 dBm by 6 to
8 dB; it gates nothing.

The same bench on the commit before (912f975), run the same way beside it,
took more CPU at the three corners it was run at, because the core block
solved a third operating point in every state and the model's compression
sweep had 57 levels:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - CPU time, 912f975 and 44ef06b
     - Core block (wall), 10 and 13 states
     - Model compression (wall), 57 and 35 levels
   * - typical
     - 192 s and 173 s
     - 34 s and 29 s
     - 37 s and 24 s
   * - slow
     - 272 s and 248 s
     - 71 s and 60 s
     - 36 s and 26 s
   * - fast
     - 250 s and 229 s
     - 68 s and 57 s
     - 41 s and 24 s

912f975 gave the same input P1dB at these corners (-10.85, -10.70 and
-10.78 dBm), and phase differences of 0.565, 0.424 and 0.749 deg. The shorter
level grid gives the same compression points to the last digit: the
slow_hot levels of the 57-level sweep, read at the 35 levels kept, give
-9.073 dBm in both.

The compression bench at typical compares the model with the transistors in
state 0010. Its figures are given below (commit 44ef06b, the core extracted,
``signoff sim signoff/phase_shifter.toml compression --corner typical
--samples 0``, run alone).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Input P1dB, tone sweep of the whole circuit
     - -10.65 dBm
     - transistors
   * - Input P1dB of the fitted model
     - -10.85 dBm
     - model
   * - Difference, at most 1 dB
     - 0.20 dB
     - model and transistors
   * - CPU time (wall)
     - 261 s (261 s)
     -

3. Failures
===========

The failures met while building the model and its bench are listed below with
their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first core block stopped on a singular matrix at ``rfin_p``.
     - Without the filter, the wire loads' input pins are held by
       capacitors alone and have no DC solution.
     - The pins are grounded in every block without the filter.
   * - At the slow corner the core block's operating point failed (gmin
       stepping, source stepping and transient op) and ngspice went on
       failing through every later state for minutes.
     - The follower bases were ideal sources to ground at levels copied from
       the filter block. With one cell at zero current and -40 C, no
       solution was found. The filter block with the same state converged
       in 3 s.
     - The drives sit in series with the bias block's follower base level
       (``vbase``), as the real bases are fed, and the base levels are no
       longer copied between runs.
   * - A passive follower load (shunt R and C) left 1.4 deg of I/Q phase at
       24 GHz in the filter fit, and its resistance ran to infinity.
     - The inductor's winding capacitance was missing, and an emitter
       follower with a capacitive emitter load has a negative input
       conductance at RF.
     - ``cwind`` was added across each inductor and ``gfollow`` is signed.
       The fit then leaves 0.15 deg of I/Q phase. Because a negative
       conductance down to DC makes the model unstable in transients,
       ``gfollow`` acts on each base less its own copy low-passed at 2 GHz.
   * - The model turned the wrong way against the transistors (102 deg RMS).
     - The top level began to feed Q into the core inverted, and the block
       decks held their own copy of the core's connection.
     - The block decks take the filter, core, bias and wire-load instance
       lines from the top level.
   * - The compression finder missed the known 1 dB point of a tanh limiter
       by 0.2 dB.
     - The lowest sweep level, -30 dBm, was already compressed by 0.04 dB
       and served as the small-signal reference.
     - The sweep starts with one level at -50 dBm.
   * - At typical the model gave an input P1dB of -21.0 dBm in state 0010,
       about 9 dB under a tone sweep of the transistors (model bench,
       typical, schematic).
     - ``vlim`` (0.107 V) came from a tanh fitted to a DC transfer of the I
       cell over plus and minus 0.6 V. The degenerated pair stays nearly
       linear and then limits hard, so a tanh through the whole transfer
       limits too early. At 24 GHz the full cell compresses by 1 dB at about
       0.14 V of base drive, which is a tanh level of 0.194 V.
     - ``vlim`` is fitted from the 24 GHz tone run through the describing
       function of the model's own tanh.
   * - With ``vlim`` from the tone run, the law ``isat`` = share times
       ``vlim`` times the full cell's weight put the half-share cell's input
       limit at 0.645 of the full cell's with the typical weights, so state
       0010 compressed about 3.8 dB early in the model.
     - The core's tone run at half share compresses at the same base drive
       as at full share (0.1951 V against 0.1941 V, model bench, typical,
       schematic). The limit sits at the cell's input, not in its share of
       the tail.
     - ``isat`` is ``vlim`` times the magnitude of the cell's own weight. A
       test of the compiled model holds states 0000, 0010 and 0100 to the
       equations, and the former law misses state 0010 there by 3.9 dB.
   * - The limit fit missed a known tanh limiter by 0.3 %.
     - The tone window held 3.6 periods, so the third harmonic leaked into
       the fundamental.
     - The window holds the last four whole periods of the transient.
   * - At slow_hot the model bench stopped in the weight fit: the law misses
       a weight by 3.43 % (model bench, slow_hot, schematic).
     - The I cell's gain at full share (6.9 mS at the load) is below its gain
       at 0.81 share (8.2 mS) and at half share (8.5 mS). With 6.3 mA in one
       cell the sign quad devices (Nx=1) run past the kit's high-injection
       knee, the quasi-saturation of the slow and hot corner in the
       architecture's second revision, and no law a/x + b + c x follows a
       gain that falls at full current.
     - The quads grew to Nx=3, and the same bench at slow_hot then fitted
       (0.57 deg against the transistors).
   * - After the rppd across each filter inductor was added, the filter fit
       stopped at slow_hot with a worst residual of 0.042 against 0.02 (model
       bench, slow_hot, schematic).
     - The model's filter had no element across its coils.
     - The model carries ``rshunt`` across each coil, fitted with the other
       filter elements. The residual is 0.009 at typical.
   * - With the quads at Nx=3 the limit fit stopped at typical: one tanh level
       missed the full and half-share tone runs together by 0.72 dB (model
       bench, typical, schematic).
     - Once the quads stopped compressing, the full cell became more linear
       (input limit 0.276 V at full share, 0.196 V at half share), so the
       limit no longer sits at the same drive at both shares.
     - Each share gets its own tanh fit, and the model's input limit follows
       vlim (x w(1) / w(x))^plim, with plim found from the two limits (0.86 at
       typical, 0.48 at slow_hot). plim = 1 is a limit set by the tail
       current and plim = 0 one set at the cell's input.
   * - With the extracted core the model bench stopped at every corner: the
       sign of cell i did not negate its gain at steer 000 (CI check of
       commit 1fb505c).
     - At steer 000 the I cell carries no tail, and its output is the
       coupling of the drawn wiring, about 3e-5 of the drive (90 dB down),
       which the sign does not turn. The check allowed 1e-6 for an off cell.
     - The sign is checked at the conducting shares alone (above 0.05), the
       shares that the weight fit uses.
   * - With the extracted core the model bench stopped at slow_hot in the
       weight fit: the law a/x + b + c x missed one of the I cell's weights
       by 1.10 % against the 1 % tolerance (CI check of commit 0d4f065;
       design review R26).
     - The I cell's phase moves by 17 deg between full share (-125.8 deg)
       and 0.18 share (-142.9 deg) at slow_hot on the extracted core, where
       the drawn wiring loads the emitter nodes: that capacitance, charged
       through an emitter resistance that rises as the share falls, adds a
       term in 1/x^2 that three terms do not follow. The code table gives a
       cell only four conducting shares, so the three-term fit had one share
       to spare, and a four-term fit through those four would pass whatever
       the weights.
     - Attempts, each with its figure:

       1. The share of steer 010 added to the three-term fit (five shares):
          miss 1.53 % (model bench at slow_hot, run outside CI with `signoff sim`
          before commit 4d7031e). Not kept.
       2. A fourth term d/x^2, fitted outside the bench to that run's five
          weights: miss 0.24 %. Not in the model, so not kept as it was.
       3. The term d/x^2 in the fit and in the Verilog-A model (``id_re`` to
          ``qd_im``), the core block running all eight steer words (the
          DAC's 101, 011 and 010 with sign 0 only, so seven conducting shares,
          six distinct, for four terms), the fit on the relative miss and
          needing more distinct shares than terms: miss 0.207 %
          at slow_hot, 0.050 to 0.079 % at the other corners, and the bench
          meets model_agreement at all five corners (0.08 to 0.21 deg,
          commit 44ef06b, table above). Kept.

       With the seven shares of attempt 3, three terms miss by 1.08 %
       (cold_high), 1.16 % (slow), 1.52 % (typical), 1.92 % (fast) and
       2.13 % (slow_hot) on the relative miss, 0.99 to 1.96 % in the plain
       least squares of the former fit, so the former law passed at four
       corners only because it had one share to spare. The plain least
       squares of four terms miss by 0.055 to 0.234 %, slightly more than
       the relative fit kept (same runs, fitted outside the bench).
   * - Seven more core states (attempt 3 above) would have added about a
       third to the core block's run time.
     - Each state solved three operating points: an ``op`` for the quad
       currents and one in each of its two AC analyses.
     - The quad currents are printed after the state's first AC analysis,
       whose operating point they are (the same currents to ten digits as
       an ``op`` after it, slow_hot, steer 111), and the states of steer
       words outside the code table run with sign 0 alone. The model's
       compression sweep keeps 1 dB steps from -20 to +10 dBm only. The
       bench now takes 8 to 10 % less CPU than before at the three corners
       compared (table above).
