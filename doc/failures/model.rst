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
in the blocks, the model and the whole circuit.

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
   * - Core driven at the follower bases, each steer word 111, 110, 100, 001
       and 000 with both signs, AC at 24 GHz
     - Each cell's complex gain and its share of the quad current
     - ``group0`` to ``group2``, and per cell the law
       1/w(x) = a/x + b + c x (``ia_re`` to ``qc_im``)
   * - Core output with a differential test current, AC from 2 to 40 GHz
     - Differential output impedance
     - ``rload`` and ``cout`` (the bench's 50 fF taken out)
   * - I cell at full share (steer 111) and at half share (steer 100),
       a 24 GHz tone at the follower bases in series with ``vbase``, eight
       drive levels from 5 mV to 0.36 V differential peak, a 0.4 ns transient
       at 1 ps each
     - Fundamental of the differential output over the last four periods
     - ``vlim``, the input-referred level of tanh limiting

Each cell's current is ``isat tanh(drive / isat)``, where ``drive`` is the
complex weight applied at 24 GHz through the input and its time derivative,
and ``isat`` is ``vlim`` times the magnitude of the cell's weight at its share.
Each cell therefore limits at the same drive at its follower bases, whatever
its share. ``vlim`` is chosen so that the fundamental of ``tanh(a sin wt)``
compresses as the tone runs do, over every level within 3 dB of compression
at both shares (golden-section search, the fit fails beyond 0.5 dB). The fit
of each share alone is printed beside it as a check of the law.

The input 1 dB compression point comes from transients of the model alone, one
source level at a time from -50 dBm and then from -35 to +20 dBm in 1 dB
steps.

The compression bench (``python3 -m pewter_steer.compression``) fits the model
in the same way and then sweeps a 24 GHz tone through the whole transistor
circuit in state 0010, with the 100 ohm source and the 50 fF loads of the
states bench, at -40 and -30 dBm and from -20 to -6 dBm on the model's 1 dB
grid. Both compression points are found by the same routine on available
source power.

2. Results
==========

The figures below come from the model bench, run through the sign-off tool
with ``--samples 0`` on this revision, with every block simulated as a
schematic. The phase difference compares the model with the schematic. The
compression point comes from the model alone, and the limits from the core's
tone runs (schematic). Run times are wall times on the shared machine.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - Phase difference, RMS (model against schematic)
     - Input P1dB, worst state (model)
     - ``vlim``, both shares
     - ``vlim``, full and half share alone
     - Run time
   * - typical
     - 0.346 deg
     - -12.34 dBm
     - 0.1944 V
     - 0.1941 V, 0.1951 V
     - 130 s
   * - slow
     - 0.242 deg
     - -12.22 dBm
     - 0.1981 V
     - 0.1981 V, 0.1980 V
     - 150 s
   * - fast
     - 0.446 deg
     - -12.04 dBm
     - 0.2008 V
     - 0.2028 V, 0.1960 V
     - 188 s
   * - cold_high
     - 0.230 deg
     - -12.27 dBm
     - 0.1970 V
     - 0.1964 V, 0.1976 V
     - 207 s

The tanh limiter follows the tone runs within 0.17 dB at every level used.
The phase difference meets the specification's limit of 2 deg at the four
corners above. The input P1dB misses the stretch figure of -3 dBm by about
9 dB. At slow_hot the bench stops in the weight fit, as listed under
failures below.

The compression bench at typical compares the model with the transistors in
state 0010. Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Input P1dB, tone sweep of the whole circuit
     - -11.75 dBm
     - schematic
   * - Input P1dB of the fitted model
     - -11.95 dBm
     - model
   * - Difference, at most 1 dB
     - 0.20 dB
     - model and schematic
   * - Run time
     - 199 s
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
   * - With the extracted core the model bench stops at slow_hot in the weight
       fit: the law misses one of the I cell's weights by 1.10 % against the
       1 % tolerance (CI check of commit 0d4f065). Open.
     - The I cell's phase moves by 17 deg between full share (-125.8 deg)
       and 0.18 share (-142.9 deg) at slow_hot on the extracted core, where
       the drawn wiring loads the emitter nodes, and the three complex terms
       of the law follow the weight within 1.5 % only (model bench at
       slow_hot, run by hand with the share of steer 010 added).
     - Adding the share of steer 010 to the fit (five shares) gave a miss of
       1.53 %, so it was not kept. A fourth term d/x^2 fits the same five
       weights within 0.24 % (fit of that run's weights outside the bench),
       but needs a term in the Verilog-A model and has not been built. The
       row stands in signoff/pending.
