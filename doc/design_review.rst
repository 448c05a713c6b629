.. ==============================================================================
.. design_review.rst   review findings of the plan and how each is closed
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was read by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it step by step and
reported faults that they could show. A second reading of the plan found cases
C1 to C3. The table below gives each failing case, its severity, the fix in the
design and the run that covers it. Status is the state at the last schematic run
named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 15 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Wake-up at the slow corner. The DAC gate line holds 9 to 32 pF of
       long-channel gate and needs 70 ns or more to charge from 100 uA.
     - high
     - The gate line stays biased in power-down, because IREF stays on and
       returns through the reference diode.
     - power bench, wake_up_ns at every corner
     - see 4
   * - R2
     - Power-down current with IREF drawn from VDD, 20 times the limit, or an
       ideal source driven to an absurd voltage when its path opens.
     - high
     - IREF is a port that stays on. The power bench feeds it from a supply of
       its own and prints it apart from VDD and VDDD.
     - power bench, power_down_current_ua and iref_ua at every corner
     - see 4
   * - R3
     - A conducting npn13G2 above 1.5 V during power-down release or entry at
       the fast corner, which an operating point never shows.
     - medium
     - Tails stop first on entry (steering gated by PD in the top level) and
       start last on release. Base levels are held up in power-down.
     - power bench, vce_max_v through entry and release at every corner
     - see 4
   * - R4
     - Crossed steer[0] and steer[1] would still pass a half-step test.
     - medium
     - A code is in place only within 3 deg of its own AC phase at the same
       corner and within half a step of the ideal.
     - function_short, codes_in_place; the planted crossing of steer[0] and
       steer[1]
     - see 4
   * - R5
     - A drawn core with an open DAC drain passes kind models.
     - high
     - The drawn core gets a configuration of kind analog with DRC, LVS and
       extraction.
     - signoff/core.toml; the planted open DAC drain
     - see 4
   * - R6
     - S11 of a 50 ohm filter design against a 100 ohm source.
     - high
     - The filter is scaled to 100 ohm differential. It runs above resonance
       (omega squared LC about 2), so its input impedance is set with the
       coupling capacitors.
     - states bench, s11_worst_db at every corner; qaf_ac block bench
     - see 4
   * - R7
     - State-dependent loading of the filter by the lower pairs.
     - medium
     - Emitter followers at a constant 1 mA drive the lower pairs.
     - qaf_ac block bench at the 0, 45 and off states; states bench per-state errors
     - closed at the filter
   * - R8
     - Quadrature of the filter at the slow and fast corners, 98 and 81 deg,
       with codes 0101 and 1101 outside the half-step window at fast.
     - high
     - The quadrature is centred between slow and fast. Above resonance the
       spread falls to about plus and minus 6.6 deg at the filter.
     - states bench at every corner, each state's phase error printed
     - see 4
   * - R9
     - CI time of about 150 CPU-minutes.
     - low
     - Estimate corrected. The states bench reads its probes from each AC
       run's own operating point, its trim search stops once the best code's
       neighbours are simulated, and the function benches load one code a
       clock.
     - the whole CI run, timed
     - see 4
   * - R10
     - Phase lag of the weak cell's quad emitter node.
     - medium
     - The quads are single-emitter devices sized for the weak cell's density.
     - states bench, each state's phase error at typical
     - see 4
   * - R11
     - Wake-up at code 0000, where one tail's final current is zero.
     - low
     - The power bench runs at code 0001 and judges both tails. The
       measurement refuses a zero final value.
     - test_settling_to_zero_fails in tests/test_measure.py
     - closed
   * - C1
     - The running clock in power-down. At 1.32 V and 100 MHz, 38 fF switched
       a cycle draws 5 uA, and the logic's flip-flops and clock tree hold
       more. The power bench has no logic, so it cannot see this.
     - high
     - The register clock passes the kit's clock gate, and the power bench
       carries the synthesised logic (case S5).
     - logic bench; power bench, power_down_current_ua at every corner
     - see 4
   * - C2
     - The DAC sinks go from triode to saturation at release, which kicks the
       gate line up, and the 100 uA diode alone restores it in 40 to 75 ns.
     - high
     - Three more diode-connected DAC units on the gate line are switched in
       while active, fed at the reference density from VDD, which gives about
       four times the conductance.
     - power bench, wake_up_ns at every corner; bias_kick and bias_pd block benches
     - see 4
   * - C3
     - Follower bases pulled to VSS in power-down make followers and lower
       pairs conduct above 1.5 V at release.
     - high
     - The follower base level is held from about 1 uA in power-down, and the
       currents stop below the emitters with sg13_hv switches.
     - power bench, vce_max_v at every corner
     - see 4

2. Findings of the second revision
----------------------------------

Runs outside CI on the first cut, and a second reading of the plan by a
reviewer with no part in it, found the cases below before the core was drawn.
Cases S1 to S7 are the revision's own, R12 to R16 the reviewer's. Each is
closed by the change and the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Trim range. The typical die needs code -11 of -16 to 15, and 5 of 30
       mismatch samples stop at -16 with up to 0.62 dB left.
     - high
     - The follower and wire capacitance at the filter outputs lifts I about
       1 dB above Q. An rppd across each filter inductor balances them, so
       the typical die trims near code 0 (code -3 on the redrawn core).
     - states bench, trim_margin_codes over 30 samples (project row
       trim_margin, at least 2 codes)
   * - S2
     - Slow transistors, fast passives, 105 C and 2.4 V: RMS gain error
       1.68 dB, with the I quad passing 0.21 of 3.07 mA to the wrong side.
     - high
     - Sign quads at Nx=3 (R12).
     - locked corner slow_hot, every row
   * - S3
     - Cold at 2.6 V: a follower conducts at 1.563 V collector-emitter at
       power-down release.
     - high
     - The follower base level is held in power-down by an sg13_lv PMOS
       diode 0.27 to 0.45 V under VDD instead of an npn diode 0.73 V under.
     - locked corner cold_high, npn_vce_wake
   * - S4
     - Model compression. The model gives -21.0 dBm input P1dB in state 0010
       at typical against about -11.6 dBm from a transistor tone sweep.
     - medium
     - The model's limit is fitted from a transistor large-signal run at
       24 GHz.
     - compression bench, project row model_compression (within 1 dB)
   * - S5
     - The clock in power-down, with no logic in the power bench (case C1).
     - high
     - Clock gate enabled by not PD, LOAD or LOAD of the clock before; the
       synthesised logic as kit cells in the power bench.
     - logic bench; power bench, power_down_current_ua with VDDD
   * - S6
     - IREF room. The IREF pin sits 0.22 V under VDD at slow.
     - high
     - The copy diode and the mirror reference became a matched sg13_lv pair
       (R14).
     - power bench, project row iref_room (at least 0.5 V)
   * - S7
     - Stability. At the fast corner the input reflection reaches 1.008
       between 63 and 67 GHz (mu -1.40) in states 0000 and 0100.
     - high
     - The rppd across each filter inductor (S1) damps the filter near that
       frequency. A series base resistor was tried and not needed.
     - stability bench, locked row stability; project row step_ringing
   * - R12
     - Each Nx=1 sign quad device carries 3.7 mA in the full-current states,
       past ikf (2.25 mA), and is quasi-saturated.
     - high
     - Quads at Nx=3. The weak cell's lag rises from 1.03 to 1.58 deg RMS at
       typical with the old filter, inside its budget.
     - states bench at slow_hot; quad currents printed in state 0000
   * - R13
     - Centring the trim moves the quadrature about 4.4 deg, so code 0011
       reaches -14.7 deg at slow or +10.5 deg at fast.
     - high
     - The filter resistor went from 147 to 151 ohm after the trim was
       centred.
     - states bench at every corner; function_short at every corner
   * - R14
     - A lone diode between IREF and VSS would remove the mirror's reference.
     - high
     - The stack keeps its shape; only the copy pair changed.
     - power bench, iref_room_v and wake_up_ns at every corner
   * - R15
     - A clock gate enabled by not PD drops a code loaded in power-down; the
       gate adds about 1.4 uA at the fast corner.
     - high
     - Enabled by not PD, LOAD or LOAD delayed one clock. The hold string's
       sink was cut to about 0.2 uA.
     - logic bench; power bench at every corner
   * - R16
     - The fixed degeneration, rppd at l = 0.42 um, is below the 0.5 um
       minimum.
     - medium
     - l = 0.5 um, w = 22.3 um, 8.97 ohm.
     - core DRC; states bench

3. Findings of the third revision
---------------------------------

The drawn core was read by a reviewer with no part in it, who worked from the
specification, the plan, the layout script, the core's netlists, the merge of
its extraction and the sign-off configurations, by reading and calculation
without simulation. R17 to R19 come from the 60 mismatch samples of the
signoff run of commit 912f975 and from one-factor runs at the typical corner,
R20 to R25 from the reading, and R26 and R27 from both. R20 to R27 are
closed. R17 is closed for the trim's slope and open for the worst mismatch
sample, R18 is closed for the filter and open for the npn13G2 groups, and R19
is open, each in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The gain trim turns the quadrature by 0.39 to 0.43 deg a code, so the
       worst mismatch sample at slow (code -13) reaches 8.17 deg.
     - high
     - A phase-neutral trim, under 0.1 deg a code at typical, slow and fast.
     - project rows trim_phase_slope (states bench, trim_quadrature at codes
       -16, 0 and 15) and rms_phase_error_mismatch_margin (30 samples at
       slow, 6.5 deg or less); trim_phase block bench
   * - R18
     - The dies' trim codes spread from -13 to 6 (about 0.4 dB of I/Q gain).
       The filter's rppd and the trim units are small.
     - medium
     - The largest mismatch contributors, found block by block, get area.
     - make contributors (benches/contributors), "Mismatch contributors" and
       datasheet section 4
   * - R19
     - The filter's quadrature follows the absolute rppd value, and hot, the
       weak cell's weight follows g_m. The fast corner reaches 4.79 deg RMS.
     - medium
     - Filter re-centred between its passive extremes, weak-cell weight held
       over temperature, 3.5 deg RMS at every corner.
     - project row rms_phase_error_margin, states bench at every corner
       (open)
   * - R20
     - Degeneration and trim resistors about 77 um of Metal3 from the
       emitters, about 2 ohm a side against 8.97 ohm, outside the
       capacitance-only extraction.
     - high
     - Emitter networks beside the emitters, the largest branch nearest.
     - route table in the datasheet, generated by layout/tables.py;
       test_layout_core (largest branch nearest); core DRC and LVS; states
       bench on the extracted core
   * - R21
     - One follower decoupling MIM for both cells, reached over 110 to 185 um,
       and long base feeds, whose inductance is not simulated.
     - high
     - A MIM beside each cell's followers and short base feeds.
     - stability row on the extracted core; `make routes` with the route
       resistances and inductances added, mu from 1 to 500 GHz
   * - R22
     - The steering switches' 0.16 um Metal1 strips carry up to 0.25 mA,
       about 1.5 mA/um against the kit's 1 mA/um.
     - medium
     - Every wire and via inside the kit's DC current density.
     - current-density table from the script's widths (layout/tables.py);
       test_layout_core fails on any record over the kit's figure
   * - R23
     - The sign quads are one row q1 q3 q4 q2, so each pair's centroid is
       5.7 um off the cell axis.
     - medium
     - Cross-quads, common-centroid.
     - core DRC and LVS; the layout picture
   * - R24
     - No contacted substrate ring at any npn13G2; the nearest ties are 30
       to 50 um away.
     - medium
     - Substrate ties beside the quads, lower pairs and followers.
     - core DRC and LVS
   * - R25
     - The extraction merge joins junction areas by parameter name on the
       first finger's node order, and a blank line raises an exception.
     - low
     - Areas joined by terminal, blank lines kept.
     - test_merge, with unequal areas in both orders and a blank line
   * - R26
     - At slow_hot the model bench stopped in its weight fit (1.10 % against
       1 %), so the model rows had no figure there.
     - high
     - The weight law gains a d/x^2 term, fitted over all eight steer words,
       with more distinct shares than terms.
     - model_agreement at every corner; test_model_fit
   * - R27
     - No check looks at the voltage across a MOS device. The bias block's
       sg13_lv copy pair had its gate about 1.6 V above its bulk, and the
       core's rppd print vmax warnings in every run.
     - medium
     - The states and power benches print every MOS's largest terminal-pair
       voltage against the kit's rating, and project rows hold it at every
       corner. The copy pair is mended.
     - mos_stress rows of the states and power benches at every corner

4. Status at the last run
-------------------------

The status below is that of the signoff run of commit 3b500b6 in a clean
clone (CI check, 2026-12-21), with the core extracted from its layout and the
other blocks as schematics with estimated wire loads outside the core, at the
five corners typical, slow, fast, slow_hot and cold_high. Figures are given in
that order.

.. list-table::
   :header-rows: 1

   * - No.
     - Status
     - Evidence
   * - R1
     - closed, extracted
     - wake_up_ns 16.4, 19.9, 17.9, 19.8 and 14.1 ns
   * - R2
     - closed, extracted
     - power-down current 1.33, 1.14, 4.30, 1.25 and 1.38 uA with the
       clocked logic, averaged over whole clock periods on the simulator's
       own time points, IREF printed apart at 100 uA
   * - R3
     - closed, extracted
     - vce_max_v through entry and release 1.236, 1.298, 1.146, 1.157 and
       1.362 V
   * - R4
     - closed
     - function_short reads the control lines back in every window; the
       planted crossing of steer[0] and steer[1] is aimed at its typical run
   * - Function step
     - closed, extracted
     - envelope corners every 2 ps in the reading windows, undamped; halving
       them moves codes by 0.090 deg and 0.022 dB at most (typical); code
       1010 at slow_hot 0.19 deg from AC (CI check of commit 16f0736)
   * - R5
     - closed
     - signoff/core.toml (kind analog) passes DRC, LVS and extraction of the
       drawn core and its two blocks, and the DAC share row. The planted open
       drain of one DAC unit in layout/core.py fails LVS of the core there
   * - R6
     - closed, extracted
     - worst S11 -19.9, -20.2, -18.8, -18.9 and -20.2 dB
   * - R7
     - closed, extracted
     - per-state errors within 3.5 deg at typical
   * - R8
     - closed, extracted
     - RMS 2.08, 3.82, 5.06, 5.02 and 3.77 deg; code 0011 reaches -7.3 deg
       at cold_high, and code 1011 reaches +10.31 deg at fast, 0.31 deg over
       the plan's 10 deg line for a single state (listed in signoff/pending).
       The function rows' half-step window holds at every corner
   * - R9
     - closed
     - the CI check of commit da8fd8f took 1449 s of wall time on 8 cores,
       inside the specification's aim of 30 minutes, and 148.0 CPU-minutes of
       user time for the whole of CI
   * - R10
     - closed, extracted
     - per-state errors at typical within 3.5 deg with each quad device as
       two Nx=2 halves
   * - R11
     - closed
     - test_settling_to_zero_fails and test_zero_tail_leaves_the_other_figures
   * - C1, S5, R15
     - closed, extracted
     - logic bench 0 failures over 16 codes with loads around power-down;
       the power-down current of 1.14 to 4.30 uA includes the VDDD current
       of the clocked logic, of which about 1.3 uA is the clock gate's
       switching (split from the check of commit 9c19c57)
   * - C2
     - closed, extracted
     - the gate-line driver keeps wake-up at 19.9 ns or less
   * - C3, S3
     - closed, extracted
     - release Vce 1.362 V at cold_high; 1.282 V at the fast, wcs, -40 C,
       2.6 V crossing (crossings run outside CI on commit bafa01f, before the
       core's RF redraw)
   * - Power-up
     - closed, extracted
     - PD held high while the supplies rise, released 1 us after both are
       in range: 1.257, 1.317, 1.149, 1.186 and 1.377 V (startup_vce);
       50 ns after 100 ns ramps, 1.74 to 2.02 V (commit 40f6190)
   * - S1, R13
     - closed, extracted
     - typical die at code -3; 30 samples from -13 to 4, margin 3 codes or
       more. The worst slow sample reaches 7.38 deg RMS (sample 11), 1.62 deg
       under the limit
   * - S2, R12
     - closed, extracted
     - slow_hot RMS gain error 0.82 dB, average gain -0.40 dB
   * - S4
     - closed, extracted at typical
     - model P1dB 0.19 dB from the transistor tone sweep in state 0010
   * - S6, R14
     - closed, extracted
     - VDD less V(IREF) 0.90 V or more
   * - S7
     - closed, extracted
     - least mu 1.011 or more at every corner, at 300 GHz; ringing 5e-5 or
       less. The crossings (commit bafa01f, before the RF redraw, extracted)
       gave 1.011 or more
   * - R16
     - closed, extracted
     - rppd l = 0.5 um drawn, and the core passes the kit's DRC
   * - R17
     - slope closed, extracted; worst sample open
     - each trim branch has NMOS capacitors on its gate line, in pieces of
       at most four units, and a 2.5 um switch. The quadrature moves 0.081,
       0.059 and 0.078 deg a code at typical, slow and fast (project row
       trim_phase_slope), against 0.41, 0.34 and 0.38 before (trim_phase
       block bench). The worst of the 30 samples at slow is 8.13 deg
       (sample 4, followers) against the project row's 6.5 deg, in
       signoff/pending. Core design failures, sections 17 and 19
   * - R18
     - closed for the filter, open for the npn13G2 groups
     - samples 19, 11 and 22 rerun at slow with mismatch in one group at a
       time ("Mismatch contributors"). The filter's rppd have four times the
       area (xr 4 x 2.5 um, xrl 2 x 2.46 um). The followers, lower pairs and
       quads lead the table, but the kit draws one 10 % area factor for each
       npn13G2 instance whatever its Nx, so area given to them changes no
       simulated sample (signoff/pending)
   * - R19
     - open
     - filter above resonance and re-centred between its passive extremes;
       the rsil degeneration tried for the weak cell was dropped. RMS phase
       error 2.84, 4.08, 4.71, 4.79 and 3.91 deg against the row's 3.5 deg
       (signoff/pending, core design failures, section 18)
   * - R20
     - closed, drawn
     - the emitter trunk reaches the degeneration over 9.3 um of 6.2 um
       Metal3 (0.15 ohm a side, against about 2 ohm before) and the 16-unit
       branch 12.2 um further (0.12 ohm); the branches lie in order of size
       from the emitters (layout tables of commit 6da444e)
   * - R21
     - closed, extracted with estimated routes
     - a 22 x 22 um cap_cmim in each cell under its followers, 4.2 um of
       TopMetal1 to both collectors; base feeds of 66.7 um of 0.6 um metal
       (11.5 ohm and 71 pH estimated in the layout tables of commit 6da444e,
       against about 85 um before). With every
       route's estimate added, the least mu factor from 1 to 500 GHz is
       1.0017 at typical (`make routes`, outside CI, commit 3fc9a72)
   * - R22
     - closed, drawn
     - every wire and via at 0.92 of the kit's figure or less at the largest
       current of any state at 105 C; the steering strips at 0.71 after
       their exit thirds were widened to 0.4 um (layout tables of commit
       6da444e)
   * - R23
     - closed, drawn
     - each quad device drawn as two Nx=2 halves, q1 q3 q4 q2 over q2 q4 q3
       q1, every device's centroid on the quad's centre; DRC and LVS clean
   * - R24
     - closed, drawn
     - ptap ties between each follower and its lower pair and at both ends
       of both quad rows, tied to the capacitor's plate and the Metal4 vss
       straps
   * - R25
     - closed
     - junction areas joined by terminal; test_merge with unequal areas in
       both orders and with a blank line
   * - R26
     - closed, extracted
     - model against transistors 0.12, 0.11, 0.14, 0.21 and 0.11 deg RMS;
       weight fit within 0.10 % at worst (cold_high); input P1dB printed at
       every corner
   * - R27
     - closed, extracted
     - largest MOS terminal-pair voltage over its rating 0.84, 0.91, 0.80,
       0.88 and 0.91 at the states' operating points and 0.90, 0.94, 0.95,
       0.93 and 0.96 through entry and release. The copy pair went from
       w = 20 to 40 um, and its gate-bulk voltage from 1.678 V (1.017 of the
       rating, slow_hot, before the change) to 1.586 V at worst (cold_high).
       The rppd vmax warnings come only from unconverged Newton iterations;
       every warned resistor's final voltage is 2.6 V or less
