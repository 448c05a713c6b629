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
   * - I cell at full share, DC sweep of the differential base voltage over
       plus and minus 0.6 V
     - Differential output voltage
     - ``vlim``, the input-referred level of tanh limiting

Each cell's current is ``isat tanh(drive / isat)``, where ``drive`` is the
complex weight applied at 24 GHz through the input and its time derivative,
and ``isat`` is the share times ``vlim`` times the full cell's weight. The
input 1 dB compression point comes from transients of the model alone, one
source level at a time from -50 dBm and then from -35 to +20 dBm in 1 dB
steps.

2. Results
==========

The figures below come from the model bench, run through the sign-off tool
with ``--samples 0`` on this revision, with every block simulated as a
schematic. The phase difference compares the model with the schematic. The
compression point comes from the model alone.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Phase difference, RMS (model against schematic)
     - Input P1dB, worst state (model)
     - Run time
   * - typical
     - 0.346 deg
     - -21.0 dBm
     - 47 s
   * - slow
     - 0.242 deg
     - -21.2 dBm
     - 54 s
   * - fast
     - 0.446 deg
     - -20.3 dBm
     - 80 s

The phase difference meets the specification's limit of 2 deg at every
corner. The input P1dB misses the stretch figure of -3 dBm by about 18 dB.
The fitted input-referred level is about 0.11 V at the follower bases, set by
the degeneration of the lower pair, and no change to the core was made for
this stretch row.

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
