.. ==============================================================================
.. datasheet.rst   24 GHz 4-bit active phase shifter, IHP SG13G2
.. ==============================================================================

pewter-steer phase shifter datasheet
====================================

1. Design
---------

The macro rotates the 24 GHz signal of one radar receive channel in 16 steps
of 22.5 degrees. A differential quadrature all-pass filter of R, L and C
(Koh and Rebeiz, "0.13-um CMOS Phase Shifters for X-, Ku-, and K-Band Phased
Arrays", Section III.A, Fig. 3(d)) splits the input into I and Q of equal
amplitude. It is scaled to 100 ohm differential and runs above resonance
(omega squared LC about 2 at 24 GHz), where its quadrature moves less with the
R and C corners than at resonance. An rppd of about 360 ohm across each
inductor balances the I output against the Q output, which the followers and
the core's input wiring would otherwise lift, and damps the filter near the
frequency where the followers show a negative input resistance. Emitter
followers at a constant 1 mA buffer the four filter outputs, so the filter
load does not change with the state.

Two Gilbert cells on npn13G2 (their Section III.B, in bipolar form) take I and
Q. Each lower pair (npn13G2, Nx=4) is degenerated with rppd and takes the RF,
and each upper quad (Nx=3, so the full-cell current stays below the kit
model's high-injection knee) sets the sign. Their collector currents add in shared rppd loads of about
99 ohm. A current DAC of 80 long-channel sg13_hv unit sinks on one gate line
splits a constant tail of about 7.5 mA (bias_stack block bench, typical,
schematic core, run outside CI with `make block` on commit 76a8131) between
the two cells in three steering
groups of 14, 26 and 40 units, so the loads always carry the same current.
The phase of a state is set by the ratio of the two cells' gains.

The bias block mirrors IREF into the DAC gate line, which stays biased in
power-down, sets the follower base level from a replica of the stack, shifts
the 1.2 V sign levels to the quad bases and holds the power-down switches. The
code register and the phase-to-weight encoder are SystemVerilog on
sg13g2_stdcell at 1.2 V, with registered outputs. A static 5-bit trim scales
the I cell against the Q cell through switched emitter-to-emitter branches.

2. Ports
--------

The macro has the following ports. Logic levels are those of VDDD.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - Analog supply, 2.4 to 2.6 V
   * - VDDD
     - supply
     - Logic supply, 1.08 to 1.32 V
   * - VSS
     - ground
     - Common ground and substrate
   * - RFIN_P, RFIN_N
     - input
     - 24 GHz input, 100 ohm differential, AC-coupled inside the macro
   * - RFOUT_P, RFOUT_N
     - output
     - Differential output into 50 fF on each side
   * - IREF
     - input
     - 100 uA into the pin from the chip's shared reference. It stays on in
       power-down. The pin sits at least 0.8 V under VDD at every corner
       (power bench, iref_room_v), so a PMOS reference mirror can feed it.
   * - PD
     - input
     - Power-down, active high. Hold PD high while VDD and VDDD rise, and
       release it no sooner than 1 us after both are within their ranges
       (VDD 2.4 V, VDDD 1.08 V); section 5
   * - CLK
     - input
     - 100 MHz clock of the code register
   * - RST_N
     - input
     - Asynchronous reset, active low, clears the code to 0000
   * - LOAD
     - input
     - Code load enable, sampled on the rising edge of CLK
   * - CODE[3:0]
     - input
     - Phase code k, for a phase of k times 22.5 degrees
   * - TRIM[4:0]
     - input
     - Static I/Q gain trim, two's complement, code 0 is no trim

The encoder's outputs move one clock after the load edge. In the analog top
level (phase_shifter.spice) the control inputs are the encoder outputs STEER[2:0],
SIGN_I and SIGN_Q. Steering is gated with PD by kit cells, so the tails stop
as soon as PD is asserted.

CLK may run through power-down. The register clock passes through the kit's
clock gate (sg13g2_lgcp_1), which is enabled while PD is low, on a LOAD edge
and on the edge after it. A code loaded in power-down, or on the last edge
before PD is asserted, therefore reaches the encoder's outputs one clock after
its load edge, and is in place when PD is released. The code is held through
power-down, and RST_N clears it there as well.

3. Code table
-------------

Each code sets the three steering groups and the two signs as below. Steering
bit K high sends group K to the I cell. Groups 0, 1 and 2 hold 14, 26 and 40 of
the 80 units. A sign of 1 makes that cell's weight negative.

.. list-table::
   :header-rows: 1

   * - Codes
     - STEER[2:0]
     - SIGN_I, SIGN_Q
     - I share
   * - 0, 8
     - 111
     - 00, 11
     - 1
   * - 1, 9
     - 110
     - 00, 11
     - 66/80
   * - 2, 10
     - 100
     - 00, 11
     - 40/80
   * - 3, 11
     - 001
     - 00, 11
     - 14/80
   * - 4, 12
     - 000
     - 10, 01
     - 0
   * - 5, 13
     - 001
     - 10, 01
     - 14/80
   * - 6, 14
     - 100
     - 10, 01
     - 40/80
   * - 7, 15
     - 110
     - 10, 01
     - 66/80

The table lives once, in pewter_steer/codes.py. The RTL encoder is checked
against it by the logic testbench, and every analog bench takes its control
levels from it.

4. Electrical characteristics
-----------------------------

The figures below come from the signoff run of commit a3224dc in a clean
clone (CI check, 2026-12-24). The core is simulated as extracted from its
layout (section 7). The filter, the bias block and the logic are schematics,
with estimated wire loads for the routes outside the core, and the model rows
compare the Verilog-A model with that circuit. The corners are given in the
following table. The trim is the one found on the typical die, code 1, at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - rppd, MIM
     - VDD, VDDD
     - Temperature
   * - typical
     - tt
     - typ
     - typ
     - 2.5 V, 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - wcs
     - 2.4 V, 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - bcs
     - 2.6 V, 1.32 V
     - 105 C
   * - slow_hot
     - ss
     - wcs
     - bcs
     - 2.4 V, 1.08 V
     - 105 C
   * - cold_high
     - ss
     - wcs
     - wcs
     - 2.6 V, 1.32 V
     - -40 C

The figures of the rows are listed below (extracted core).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Slow, hot
     - Cold, high
   * - RMS phase error after trim, 24 GHz (deg)
     - at most 9
     - 2.84
     - 4.08
     - 4.71
     - 4.79
     - 3.91
   * - RMS gain error after trim (dB)
     - at most 1.5
     - 0.66
     - 0.76
     - 0.68
     - 0.82
     - 0.73
   * - Average differential gain (dB)
     - at least -4
     - 2.67
     - 1.94
     - 2.83
     - -0.94
     - 2.29
   * - Worst S11, 23 to 25 GHz (dB)
     - at most -10
     - -19.5
     - -18.6
     - -20.8
     - -20.5
     - -18.6
   * - Highest npn13G2 collector-emitter voltage, active (V)
     - at most 1.5
     - 0.91
     - 0.96
     - 1.02
     - 0.92
     - 0.96
   * - Wake-up, both tails within 2 % (ns)
     - at most 50
     - 16.9
     - 21.1
     - 17.7
     - 20.0
     - 16.1
   * - Power-down current, VDD and VDDD, logic clocked (uA)
     - at most 5
     - 1.33
     - 1.14
     - 4.30
     - 1.25
     - 1.38
   * - Supply current (mA)
     - at most 16
     - 12.96
     - 
     - 
     - 
     - 
   * - Highest npn13G2 collector-emitter voltage, entry and release (V)
     - at most 1.5
     - 1.236
     - 1.298
     - 1.146
     - 1.157
     - 1.364
   * - Least mu factor, 1 to 300 GHz, 16 states
     - at least 1
     - 1.012
     - 1.013
     - 1.011
     - 1.015
     - 1.013
   * - Codes in place, four-code transient
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Model phase less transistor phase, RMS (deg)
     - at most 2
     - 0.13
     - 0.12
     - 0.14
     - 0.23
     - 0.12
   * - Input P1dB from the model, worst state (dBm, stretch)
     - at least -3
     - -11.0
     - -11.2
     - -10.8
     - -9.3
     - -10.9

The project's own rows were met in the same run, except two that stand in
signoff/pending. The trim lies at least 6 codes from either end of its
range in all 30 mismatch samples, whose codes run from -4 to 9. The trim
moves the 90 deg state by 0.081, 0.059 and 0.078 deg a code at typical, slow
and fast (trim_phase_slope, at most 0.1). VDD less V(IREF) is at least 0.90 V
(slow). The RMS phase error misses the project's 3.5 deg at four corners
(rms_phase_error_margin, core design failures, section 18), the worst of the
30 samples at slow misses the project's 6.5 deg (section 19).
The oscillation left after a 10 mV input step is at most 5e-5 of the largest
excursion. The largest terminal-pair voltage of any MOS is 0.91 of its rating
at the operating points of the 16 states (cold_high) and 0.96 through
power-down entry and release (cold_high), both on the bias block's sg13_lv
copy pair from gate to bulk. The ratings and the measurement are given in
"Device voltages: MOS ratings and rppd vmax". In state 0010 at typical the
model's input P1dB of -11.03 dBm lies 0.18 dB from that of a tone sweep of
the whole transistor circuit (compression bench).

The model's weight law, 1/w(x) = a/x + b + c x + d/x^2 in each cell's tail
share x, is fitted over the eight steer words of the DAC, so the fit has
more distinct shares than terms, and it holds within the bench's 1 % at
every corner ("Behavioural model design failures").

The 16-code transient at typical holds all 16 codes, the worst within
4.29 deg of its ideal phase (code 0001) and 0.15 deg of its own AC phase
(code 1000). The four-code transient holds its codes within 5.65 deg of
ideal (code 1010, slow) and 0.46 deg of AC (code 0101, slow_hot) at every
corner. Both run with 20 mV bursts of the 24 GHz tone around each window,
and with a corner of the tone's envelope every 2 ps in each reading window,
where the simulator lands. Halving that step moves no code of the four-code
transient at typical by more than 0.093 deg and 0.021 dB (function_step,
project rows function_step_phase and function_step_gain).

Over the 30 fixed-seed mismatch samples, each with its own trim, the RMS
phase error reaches 5.16 deg at typical and 8.13 deg at slow, both in sample
4, which trims at code -4. The worst RMS gain error of any sample is
0.81 dB (slow, sample 26). The slow figure leaves 0.87 deg under the
specification's limit and misses the project's 6.5 deg. At slow the 30
samples have a mean of 4.40 deg and a standard deviation of 1.26 deg, and at
typical 3.23 and 0.56 deg. The trim codes of the samples run from -4 to 9.
The histograms below are of the same run. The dashed line is the project's
6.5 deg and the solid one the specification's 9 deg.

.. image:: plots/mismatch.png

Samples 19, 11 and 22 were run again at slow with mismatch left in one group
of devices at a time ("Mismatch contributors", make contributors on commit
35a6f96, extracted core). The followers move the RMS phase error most (0.77
deg, an RMS over the three samples, and 1.71 deg in the 90 deg state), then
the quads (0.25 deg) and the filter's rppd (0.19 deg). The followers, the
lower pairs and the filter's rppd move the trim code (1.7, 1.6 and 0.8 codes).
Every other group moves the RMS phase error by 0.07 deg or less. The filter's
rppd have four times their former area. The kit draws one 10 % area factor for
each npn13G2 instance whatever its Nx, so area does not reduce the draw of a
follower, lower pair or quad; those stand in signoff/pending. In sample 4,
outside that table, the followers alone put the 90 deg state at -6.78 deg of
its -7.88 deg (core design failures, section 19).

The input P1dB stretch goal is missed by about 6 to 8 dB, because the lower
pairs are degenerated for the gain law and not for linearity. The core
compresses by 1 dB at about 0.2 V of differential peak drive at its follower
bases at full share (model bench, input_limit_v 0.282 V at typical), and the
model's limit moves with the cell's share as the
tone runs at full and half share show.

The phase error of each state after trim is given below, in degrees, from the
same run (states bench). Codes k and k + 8 give the same errors within
0.28 deg. The planned worst single state was 10 deg at every corner, and
every state holds it (code 1011 at +9.19 deg at fast is the worst).

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - typical
     - 0.00
     - -4.49
     - -3.22
     - 1.20
     - 2.79
     - -2.97
     - -3.38
     - -1.37
   * - slow
     - 0.00
     - -3.80
     - -6.35
     - -6.63
     - -0.56
     - -2.47
     - -3.39
     - -3.39
   * - fast
     - 0.00
     - -5.05
     - 0.42
     - 9.01
     - 6.61
     - -2.41
     - -2.93
     - 0.35
   * - slow_hot
     - 0.00
     - -4.79
     - -0.09
     - 8.72
     - 7.76
     - -1.46
     - -2.86
     - -0.85
   * - cold_high
     - 0.00
     - -3.08
     - -5.90
     - -6.87
     - -0.51
     - -1.70
     - -3.00
     - -3.75

The corner crossings of the specification's ranges are recorded in "Corner
crossings", where every row that the states, power and stability benches
print is met with the extracted core (run outside CI on commit bafa01f,
before the RF redraw and the phase-neutral trim, and not run again since).

.. image:: plots/states.png

.. image:: plots/wake.png

.. image:: plots/stability.png


5. Power-down and wake-up
-------------------------

In power-down the tails stop first, because the steering gates open at once.
The bias block then cuts the follower sinks, the sign shifter currents and its
own mirrors. The DAC gate line stays biased from IREF, and three more DAC units
on the gate line, fed at the reference density while active, give it about
four times the conductance of the reference diode. They restore the kick that
the sinks give the gate line when they leave triode at release (design review
case C2). The follower base level is held in power-down from about 0.2 uA
through an sg13_lv PMOS diode, 0.27 to 0.45 V under VDD, so that the
followers restart with their emitters high. On a release from a settled
power-down no follower sees more than 1.5 V collector-emitter, cold and at
2.6 V included (cases C3 and S3). Each steering switch is a stack of two
sg13_lv devices, which cuts the leakage that the held bases would otherwise
draw through the loads, quads and lower pairs at 105 C.

The clock keeps running in power-down. Only the clock gate switches inside
the logic, and the power-down current includes it. The power bench carries
the logic as kit cells, synthesised from the RTL, with CLK at 100 MHz and code
0001 loaded at 100 ns while PD is high. The clock gate takes its charge in
spikes about 50 ps wide at the clock edges, so the bench averages the supply
currents by the trapezoidal rule on the simulator's own time points, over
four whole clock periods (152.5 to 192.5 ns). Its figures are listed below
(extracted core). The power-down current and the wake-up come from the
signoff run of commit 3b500b6, and the split between VDD and VDDD from that of
commit 9c19c57, whose totals were the same to 0.01 uA. At the fast corner
about 1.35 uA of the VDDD current is the clock gate's switching and the rest
is leakage ("Power-down current and wake-up stress", note 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, power-down
     - VDDD, power-down
     - Power-down current
     - Wake-up
   * - typical
     - 0.19 uA
     - 1.14 uA
     - 1.33 uA
     - 16.4 ns
   * - slow
     - 0.15 uA
     - 0.99 uA
     - 1.14 uA
     - 19.9 ns
   * - fast
     - 2.11 uA
     - 2.19 uA
     - 4.30 uA
     - 17.9 ns
   * - slow_hot
     - 0.24 uA
     - 1.01 uA
     - 1.25 uA
     - 19.8 ns
   * - cold_high
     - 0.15 uA
     - 1.23 uA
     - 1.38 uA
     - 14.1 ns

The fast figure leaves 0.70 uA under the 5 uA limit. The plan gave leakage
under 1 uA, and at fast the leakage alone, VDD and the static part of VDDD,
is about 3.0 uA.

The follower base level comes from a replica of the follower and lower-pair
V_BE over a foot resistor, and the foot's switch runs in triode, so its drop
rises with the DAC units' saturation voltage. The switch is sized to drop a
little more than a unit needs, which covers the steering switches and the
follower base current at 105 C. The least saturation margin of the DAC units
(drain-source voltage less the model's saturation voltage, one unit of each
steering group, state 0000) is given below, from the bias_stack block bench
(schematic core, run outside CI with `make block` on commit 76a8131).

.. list-table::
   :header-rows: 1

   * - Corner
     - typical
     - slow
     - fast
     - slow_hot
     - cold_high
   * - DAC unit saturation margin
     - 95 mV
     - 31 mV
     - 130 mV
     - 30 mV
     - 100 mV

The average gain at slow_hot stays about 3.5 dB below the other corners. It
follows the npn13G2 library at 105 C and not the DAC, because the same block
bench at slow_hot with typical or best-case npn13G2 models raises the gain
of state 0000 by 1.7 and 3.0 dB ("Bias block: design failures and results", section
2.10).

In a power bench run at typical on commit 1c5b62d (signoff sim, schematic)
the steering lines took code 0001 at 110.5 ns, one clock after the load edge
and before release.

Hold PD high while VDD and VDDD rise, and release it no sooner than 1 us
after both are within their ranges (VDD at 2.4 V, VDDD at 1.08 V). PD is high
before the supplies rise, from a driver on a 1.2 V supply of the receiver's
own, so that the macro stays in power-down even where VDD comes before VDDD.
In power-down the follower base level is charged only by the hold of about
0.2 uA, so after a fast rise it lags VDD, and a follower released before it
settles takes most of VDD across it. The level lies 1.16 V (typical) and
1.21 V (cold_high) under VDD 50 ns after 100 ns ramps, and 0.41 and 0.48 V
1 us after 10 ns ramps, near its settled level (same runs as the table
below).

The start-up bench runs the whole top level (extracted core, the other blocks
as schematics, the logic as kit cells held in reset until the supplies are up,
then code 0011 loaded) with both supplies and IREF rising from zero, the
100 ohm source and 50 fF on each output. It counts an npn13G2 that carries
1 uA or more while the bias block's enable is high and both supplies are in
range. Four sequences follow the rule above: both supplies in 10 ns, both in
5 us, and VDDD first or VDD first, the second supply's 100 ns ramp starting
1 us after the first's. A fifth
releases PD 50 ns after 100 ns ramps, which the rule forbids. The highest
collector-emitter voltage of a conducting npn13G2 is given below (rows
startup_vce and the printed startup_early_release, `signoff sim
signoff/phase_shifter.toml startup --corner C --samples 0`, run outside CI
on commit 40f6190 in a clean clone, extracted core). Each worst value lies
on a follower within 10 ns of the release. Waits shorter than 1 us were not
run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Four sequences of the rule, worst
     - PD released 50 ns after the ramps
   * - typical
     - 1.257 V
     - 1.873 V
   * - slow
     - 1.317 V
     - 1.989 V
   * - fast
     - 1.149 V
     - 1.736 V
   * - slow_hot
     - 1.186 V
     - 2.012 V
   * - cold_high
     - 1.377 V
     - 2.023 V

6. Trim
-------

The trim is found by pewter_steer.trim from the gains of the 0 and 90 degree
states at the typical corner and 27 C, on the die in hand, and held at every
corner. The search measures codes -16, 0 and 15, interpolates the balance and
then measures that code and its two neighbours, and single codes after them
until the best code's neighbours are both measured, at most six runs a die.
Code 0 gives 16 units to each cell, and a code of n gives the I cell 16 + n
and the Q cell 16 - n.

Each trim unit is a branch between the two emitters of a lower pair, which
carries no DC: an rppd half (3 x 0.69 um), an sg13_lv switch of 2.5 um and
the other rppd half. Beside each branch an NMOS of 1.5 x 1.5 um a unit hangs
from each emitter to the branch's gate line, with its source and drain on
the emitter. It is inverted while the branch is on (about 20 fF a unit) and
nearly absent when it is off (about 3 fF). A bare branch leaves its switch's
capacitance on the emitters when it is off, so the emitter network lost
capacitance as it gained conductance and the quadrature moved by 0.41, 0.34
and 0.38 deg a code at typical, slow and fast (trim_phase block bench,
schematic, commit 21c3d97). The capacitors and the narrow switch hold the
network's time constant across the range. The table gives the trim_phase
block bench on the schematic and the states bench on the extracted core,
all run outside CI: `python3 benches/blocks/trim_phase.py CORNER` on commit
a7e390a, `signoff sim` on the drawing of commit 0210251 with the filter
above resonance before its re-centring (a working tree, not committed), and
`signoff sim` on commit 8ee9c91, and the CI check of commit a3224dc.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quadrature slope (deg a code)
     - typical
     - slow
     - fast
   * - Before, block bench, schematic
     - 0.41
     - 0.34
     - 0.38
   * - Block bench, schematic, 3.25 um switch
     - 0.059
     - 0.089
     - 0.087
   * - States bench, extracted, 3.25 um switch
     - 0.139
     - 0.112
     - 0.134
   * - States bench, extracted, 2.5 um switch
     - 0.076
     - 0.054
     - 0.074
   * - States bench, extracted, capacitors in pieces (as built, CI check of
       commit a3224dc)
     - 0.081
     - 0.059
     - 0.078

The drawn gate lines add about 13 fF of fixed capacitance to each emitter,
which the narrower switch balances. The states bench prints the 90 degree
state's phase against the 0 degree state at codes -16, 0 and 15 at its own
corner (trim_quadrature_*), and the larger of the two slopes, which a project
row holds at 0.1 deg a code or less at typical, slow and fast. The I/Q
gain runs from -1.96 dB at code -16 to +1.83 dB at code 15, about 0.12 dB a
code (trim_phase block bench, typical, schematic, run outside CI on commit
bbe764c). The states bench prints the distance of the
chosen code from the nearer end of the range (trim_margin_codes), which a
project row holds at 2 codes or more in every mismatch sample.

7. Layout
---------

The core (both VGA cells with their follower capacitors, the loads, the
follower collector resistor and the DAC) is drawn by layout/core.py with
klayout.db. Every device is a kit PCell of the SG13_dev library placed one at
a time, and every wire, via and label is drawn by the script. The npn13G2
devices are the kit's PCell with Nx emitters (Nx=1, 2 and 4), because the
fixed npn13G2 cell of sg13g2_pr.gds has a single emitter. `make layout` writes
build/layout/core.gds, with the two blocks alone beside it for their own DRC
and LVS, and `make layout-plot` draws the picture below from that file with
layout/plot.py.

signoff/core.toml judges the drawn core alone: DRC in the kit's deck, LVS of
the core and of both blocks, Magic's extraction, and the share of each DAC
steering group in the two tails (core_dac bench). The kit's deck judges the
latch-up rule LU.b shape by shape, passing a shape when any part of it lies
within 20 um of a substrate tie; tests/test_layout_core.py asks it of every
part of N+ Activ in the core and in both blocks, and finds none further. The benches of the macro
simulate Magic's extraction of the core with the fingers of each device
joined into the device of the schematic and the shorted dummies left out,
with every extracted capacitor kept (pewter_steer.merge). The junction areas
of a joined device are added terminal by terminal, whichever way round Magic
lists a finger. signoff compares that netlist with the schematic and with
Magic's capacitance in every run.

.. image:: plots/core_layout.png
   :width: 60%

The core measures 248 x 355 um (88,150 um2 by signoff's LVS, `signoff run
signoff/core.toml --only drc,lvs` outside CI on the drawing of commit
8ee9c91). It is symmetric about the
vertical output axis. The I cell lies left of the axis and the Q cell is its
mirror image. The two load resistors stand side by side above the cells, and
the DAC lies below them on the axis. Inputs, sign levels, trim and steering
lines enter at the left edge for the I side and at the right edge for the Q
side. The lines shared by both sides (nfol, trim4 and trimb4) cross the core
on Metal5.

Each cell is drawn about its own axis, from the bottom up: the vss rail, the
follower sinks, the trim branches with the smallest lowest, the fixed
degeneration, the lower pairs with the followers inboard of them, and the
sign quad, with the output buses at the top. Each trim row holds its
switch on the cell axis, its rppd halves either side, and its two emitter
capacitors under the rppd's emitter plates, with their gates tied at both
ends to the row's gate line. The tail rises on Metal4 along
the cell's axis to the centre of the degeneration's spreader. The emitter
trunk runs straight down from each lower-pair emitter to the degeneration and
on to the 16-unit branch and the smaller ones, so the branch with the most
conductance is the nearest. The follower capacitor (cap_cmim, 22 x 22 um) lies
over the emitter network, under the followers, and its top plate reaches up
over both followers to their collectors alike. Its bottom plate is strapped
to the vss rail on Metal4 on both sides. vcf leaves the plate on TopMetal1
past the lower pair and runs along the cells' tops to the follower resistor,
which stands beyond the output lines. Substrate ties sit between each
follower and its lower pair and at both ends of each quad row, on the
capacitor's plate and the vss straps.

The matching of the drawn parts is given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Arrangement
   * - DAC units
     - 80 units in two rows of 40 at 2.4 um pitch, inside one row and one
       column of dummies all around. Each row holds 20 units of group 2, 13
       of group 1 and 3 plus 4 of the two group 0 subgroups (6 and 8 units).
       The upper row is the lower one turned by 180 degrees about the array
       centre, so every group and both subgroups have their centroid there.
       The two subgroup drains join only at the group 0 switches. A
       substrate tie 0.3 um wide runs the length of every gap between two
       columns, so each unit has the same tie along either side
   * - Steering switches
     - The I-side pairs left of the axis and the Q-side pairs their mirror
       image on the right. Each strip is widened over the third of its length
       where it leaves the device. Substrate ties stand on the centre line,
       between the groups and past the outer group on either side
   * - Sign quads
     - Each device is two Nx=2 halves in two rows, q1 q3 q4 q2 over q2 q4 q3
       q1, so the two halves of every device sit point-symmetric about the
       quad's centre. Each column has one emitter node, xp in the outer
       columns and xn in the inner ones
   * - Lower pairs, followers, sinks, degeneration and trim
     - Mirrored about each cell's own axis. Each trim switch lies on the
       axis between its two resistors, and the trim lines and nfol cross the
       whole cell, so both sides see them. The bp and bn feeds are equal in
       length (66.7 um, of which 2.7 and 5.7 um are the base straps, by the
       tables below)
   * - Loads and outputs
     - Both loads side by side above the cells. Each output line is tapped on
       the axis, so the routes from the I and Q cells to a load are mirror
       images. The outn load sits 7 um further from the axis than the outp
       load, which makes the outp and outn routes equal (62.5 um each, by
       the tables below)

The wire resistance and inductance of the drawing are outside the
capacitance-only extraction, so they are estimated from the script's own
geometry and shown on a bench below. layout/tables.py draws the core in
memory and lists every signal-path route that the script records, and every
wire and via that carries DC, with the largest current of any state at 105 C
(benches/blocks/core_currents.sp at the fast corner, schematic, commit
72d8adc, which is above slow_hot in every branch). `make tables` writes the
fragment that follows, and tests/test_layout_core.py fails if any record is
over the kit's figure.

.. include:: layout_tables.rst

`make routes CORNER=typical` puts each route's resistance and inductance in
series with the listed device terminals of the extracted core, with the
extracted capacitances left where Magic put them (pewter_steer.routes), and
runs the states bench and the stability bench swept to 500 GHz on both
netlists. The figures below come from that run outside CI on commit d10e68f
(extracted core, and extracted core with the estimated routes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - With routes
   * - Least mu factor, 1 to 500 GHz, 16 states
     - 1.0079 (state 1100, 500 GHz)
     - 1.0017 (state 0100, 500 GHz)
   * - RMS phase error at 24 GHz
     - 2.845 deg
     - 2.655 deg
   * - Trim slope, 90 deg state (deg a code)
     - 0.081
     - 0.097
   * - Largest change of a state's phase
     -
     - 0.35 deg (state 0110)

The routes move the states with a weak Q cell (0001, 0010, 0101, 0110 and
their mirrors) by about 0.3 deg and every other state by 0.06 deg or less,
and they raise the trim slope at typical to 0.097 deg a code, inside the
project row's 0.1.
The least mu stays at the top of the sweep in both netlists, where it is set by
the output node. The estimate leaves out the contact and via resistance and
the mutual inductance between routes, and counts each base strap at the
feed's width on Metal2. The trim's emitter capacitors are not among the
route table's terminals.

The gate poly of the trim's emitter capacitors is outside the extraction as
well. It is salicided n+ gate poly, at 7 ohm a square (SG13G2 Process
Specification, section 2.7, which gives Rsil on the same material). A piece
of four units is 6 um of 1.5 um gate, four squares contacted at both ends,
about 2.3 ohm, so the 16-unit branch's four pieces in parallel put about
0.6 ohm in series with its capacitors' 13 ohm at 24 GHz. These figures are
estimated, not extracted. In a copy of the trim_phase block bench with these
resistances added (schematic, typical, slow and fast, not kept) the slope
moved by 0.016 deg a code at most. The same copy with each capacitor drawn
as one device (9.3 ohm for the 16-unit one) showed a step of 2 deg in the
quadrature where the 16-unit branch switches, which the slope over the two
halves of the range does not show, so the capacitors are drawn in pieces.

The extracted wiring capacitance of the nets that carry the signal is given
below, from Magic's extraction of the core as drawn at commit 3fc9a72
(`make layout`, run outside CI, values to every other net added). The nets of
the I and Q cells extract alike within 0.01 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - p side (fF)
     - n side (fF)
   * - Inputs ip, in (and qp, qn)
     - 11.4
     - 11.8
   * - Follower emitters fp, fn
     - 24.0
     - 23.4
   * - Lower-pair emitters ep, en
     - 82.6
     - 80.3
   * - Quad emitters xp, xn
     - 20.4
     - 19.0
   * - Outputs outp, outn
     - 55.9
     - 56.8

The outputs carry about 15 fF more than the single-row quads of the earlier
drawing did, because the collectors of a cross-quad interleave ("Core design
failures", section 13). The tails carry 179 fF each. In the core_dac bench
each steering group's share of the tails lies within 0.22 units of its 14, 26
or 40 units at every corner (the row allows half a unit), from the units'
output conductance (signoff run of signoff/core.toml outside CI on commit
a1a2bb7, extracted).

8. Verification
---------------

Every row of the specification is a row of signoff/phase_shifter.toml, judged
by `signoff run` at the five corners of section 4, with the core extracted
from its layout. signoff/core.toml judges the drawn core alone (section 7).
`make test` runs both configurations side by side. The CI check of commit
a3224dc took 1778 s of wall time on 8 cores, inside the specification's aim of
30 minutes by 22 s, and 161.9 CPU-minutes of user time (2.0 of system) for
the whole of CI, the build and the tests included. The CI check of commit
16f0736 took 1126 s and 97.5 CPU-minutes, also on 8 cores. The power bench
at slow took 226 s on the extracted netlist of a3224dc and 232 s on that of
16f0736's drawing, run side by side outside CI (signoff sim), so the
difference does not come from the netlist; its cause was not looked into
further. It ends in SIGNOFF PASS for the core
and SIGNOFF OPEN for the macro, whose failing rows all stand in
signoff/pending. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - states
     - Trim on the die at typical and 27 C, the 0 and 90 deg states at trim
       codes -16, 0 and 15 at the run's corner, then the 16 states by AC from
       23 to 25 GHz at the run's corner, with the collector-emitter voltage of
       every conducting npn13G2 and the terminal-pair voltages of every MOS
       in every state
   * - power
     - The logic as kit cells, clocked at 100 MHz, loads code 0001 in
       power-down. Then release and entry, with IREF from a supply of its own.
       Tail currents of both cells, every npn13G2 and the terminals of every
       MOS probed on the simulator's own time points
   * - function, function_short
     - The RTL through d_cosim loads 16 (or 4) codes, one every clock at
       100 MHz, with 20 mV bursts of a 24 GHz tone that start 1.5 ns before
       each window. Each code is read in the last 3.5 ns before the next code
       reaches the encoder, where the tone's envelope has a corner every
       2 ps, so that no step of the undamped trapezoidal rule there is
       longer. It must be held by the control lines, lie within 3 deg of the
       phase of an AC run of the same code, which the bench makes after the
       transient, and within 11.25 deg of code 0000 plus k steps
   * - function_step
     - The four-code transient with corners every 2 ps and again every 1 ps
       in the reading windows, and the largest change of any code's phase and
       gain between the two
   * - startup
     - The logic as kit cells, held in reset until the supplies are up, then
       code 0011 loaded. VDD, VDDD and IREF rise from zero in five sequences;
       PD is held high from the start and released 1 us after both supplies
       are in range in four of them, and 50 ns after 100 ns ramps in the
       fifth. The highest collector-emitter voltage of an npn13G2 that
       carries 1 uA or more while the bias block's enable is high and both
       supplies are in range
   * - stability
     - The macro as a 100 ohm differential two-port with its 50 fF loads, the
       output terminated through coupling capacitors: two AC sweeps from 1 to
       300 GHz in each of the 16 states give the Edwards-Sinsky mu factor.
       Then a 10 mV differential input step in states 0000 and 0100, with the
       oscillation left 0.5 to 1 ns after it against the largest excursion
   * - model
     - Block simulations, the fit of the Verilog-A model, and the model against
       the transistors for the 16 states at the same corner
   * - compression
     - The model fitted as in the model bench, and a 24 GHz tone sweep of the
       whole circuit in state 0010 at typical, the input P1dB of each found
       by the same routine
   * - logic
     - Icarus testbench against the code table, with loads on the last edge
       before power-down, in power-down and after release, and reset tests in
       and out of power-down
   * - flow
     - The kit's stock OpenROAD flow at 100 MHz with slow and fast corners and
       a 5% derate
   * - core_dac (signoff/core.toml)
     - The drawn core alone, biased by the bias block, with one steering group
       at a time sent to the I cell. Each cell's tail is read from the drop
       across its fixed degeneration, and each group's share of the two tails
       is compared with its 14, 26 or 40 of 80 units

Five faults are planted in copies of the project for signoff/phase_shifter.toml:
crossed steer[0] and steer[1] in the encoder (caught by the logic bench and by
function_short at typical), a decimal slip in a filter inductor (caught by the
states bench), a typing slip in the width of the follower sink reference in
the bias block (caught by the supply current) and a copied line in the top
level, where the Q-side driver of steering group 1 takes steer[0] (caught by
the model bench's agreement, because the model is fitted from blocks driven
at the core's own control lines). Two more are aimed at signoff/core.toml: one
DAC unit drawn with its drain left off its bus in layout/core.py, and a
follower sink entered ten times too wide in the schematic of the VGA cell.
LVS of the drawn core catches both.

The corner crossings of the specification's ranges are run by `make
crossings`, outside CI, and recorded in "Corner crossings".

What has not been run is listed in signoff/pending and in the failure notes.
