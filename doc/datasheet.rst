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
R and C corners than at resonance. An rppd of about 740 ohm across each
inductor balances the I output against the Q output, which the follower and
wire capacitance would otherwise lift by about 1 dB, and damps the filter near
the frequency where the followers show a negative input resistance. Emitter
followers at a constant 1 mA buffer the four filter outputs, so the filter
load does not change with the state.

Two Gilbert cells on npn13G2 (their Section III.B, in bipolar form) take I and
Q. Each lower pair (npn13G2, Nx=4) is degenerated with rppd and takes the RF,
and each upper quad (Nx=3, so the full-cell current stays below the kit
model's high-injection knee) sets the sign. Their collector currents add in shared rppd loads of about
99 ohm. A current DAC of 80 long-channel sg13_hv unit sinks on one gate line
splits a constant tail of about 7.4 mA (core_ac block bench, typical,
schematic) between the two cells in three steering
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
     - Power-down, active high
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

The figures below come from the signoff run of commit 0c8c450 in a clean
clone (CI check, 2026-12-20). Every block is a schematic with estimated wire
loads, and the model rows compare the Verilog-A model with those schematics.
The corners are given in the following table. The trim is the one found on
the typical die, code 0, at every corner.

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

The figures of the rows are listed below.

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
     - 1.00
     - 4.59
     - 4.50
     - 4.05
     - 4.57
   * - RMS gain error after trim (dB)
     - at most 1.5
     - 0.34
     - 0.53
     - 0.45
     - 0.61
     - 0.52
   * - Average differential gain (dB)
     - at least -4
     - 8.46
     - 7.43
     - 8.87
     - 5.23
     - 7.90
   * - Worst S11, 23 to 25 GHz (dB)
     - at most -10
     - -19.4
     - -21.9
     - -16.9
     - -17.0
     - -21.9
   * - Highest npn13G2 collector-emitter voltage, active (V)
     - at most 1.5
     - 0.95
     - 0.98
     - 1.09
     - 0.97
     - 0.98
   * - Wake-up, both tails within 2 % (ns)
     - at most 50
     - 13.8
     - 22.1
     - 13.7
     - 17.8
     - 11.3
   * - Power-down current, VDD and VDDD, logic clocked (uA)
     - at most 5
     - 1.06
     - 1.13
     - 3.00
     - 1.19
     - 1.03
   * - Supply current (mA)
     - at most 16
     - 12.72
     - 
     - 
     - 
     - 
   * - Highest npn13G2 collector-emitter voltage, entry and release (V)
     - at most 1.5
     - 1.257
     - 1.309
     - 1.212
     - 1.189
     - 1.379
   * - Least mu factor, 1 to 300 GHz, 16 states
     - at least 1
     - 1.032
     - 1.033
     - 1.030
     - 1.042
     - 1.033
   * - Codes in place, four-code transient
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Model phase less transistor phase, RMS (deg)
     - at most 2
     - 0.42
     - 0.33
     - 0.54
     - 0.50
     - 0.31
   * - Input P1dB from the model, worst state (dBm, stretch)
     - at least -3
     - -11.3
     - -11.1
     - -11.3
     - -9.6
     - -11.1

The project's own rows were met in the same run. The trim lies at least 6
codes from either end of its range in all 30 mismatch samples (sample 11,
code 9). VDD less V(IREF) is at least 0.818 V (slow). The oscillation left
after a 10 mV input step is at most 1e-4 of the largest excursion. In state
0010 at typical the model's input P1dB of -11.28 dBm lies 0.23 dB from that
of a tone sweep of the whole transistor circuit, -11.05 dBm (compression
bench).

The 16-code transient at typical holds all 16 codes, the worst within
1.53 deg of its ideal phase and 1.05 deg of its own AC phase. The four-code
transient holds its codes within 4.05 deg of ideal (fast) and 1.15 deg of AC
(slow) at every corner.

Over the 30 fixed-seed mismatch samples, each with its own trim, the RMS
phase error reaches 4.66 deg at typical and 8.92 deg at slow, both in sample
6, which trims at code -6. Its RMS gain error is 0.44 and 0.80 dB there. The
slow figure leaves 0.08 deg under the limit: each trim code turns the
quadrature by about 0.4 deg, and the slow corner already takes code 0011 to
-8.9 deg. The trim codes of the samples run from -8 to 9.

The input P1dB stretch goal is missed by about 8 dB, because the lower pairs
are degenerated for the gain law and not for linearity. The core compresses
by 1 dB at about 0.2 V of differential peak drive at its follower bases at
full share (model bench, input_limit_v 0.277 V at typical), and the model's
limit moves with the cell's share as the tone runs at full and half share
show.

The phase error of each state after trim is given below, in degrees, from the
same run (states bench). Codes k and k + 8 give the same errors. The planned
worst single state was 10 deg at every corner, and every state holds it.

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
     - -1.38
     - -0.89
     - -0.28
     - 0.92
     - -0.93
     - -1.15
     - -1.27
   * - slow
     - 0.00
     - -0.63
     - -4.66
     - -8.87
     - -4.48
     - -2.29
     - -3.33
     - -4.59
   * - fast
     - 0.00
     - -2.13
     - 3.44
     - 8.80
     - 7.05
     - 1.84
     - 1.58
     - 1.56
   * - slow_hot
     - 0.00
     - -1.08
     - 2.40
     - 6.53
     - 7.76
     - 3.29
     - 1.45
     - -0.60
   * - cold_high
     - 0.00
     - -0.34
     - -4.55
     - -8.89
     - -4.49
     - -2.03
     - -3.26
     - -4.69

The corner crossings of the specification's ranges are recorded in
doc/crossings.rst, where every row that the states, power and stability
benches print is met.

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
followers restart with their emitters high and no follower sees more than
1.5 V collector-emitter at release, cold and at 2.6 V included (cases C3 and
S3). Each steering switch is a stack of two sg13_lv devices, which cuts
the leakage that the held bases would otherwise draw through the loads, quads
and lower pairs at 105 C.

The clock keeps running in power-down. Only the clock gate switches inside
the logic, and the power-down current includes it. The power bench carries
the logic as kit cells, synthesised from the RTL, with CLK at 100 MHz and code
0001 loaded at 100 ns while PD is high. Its figures are listed below, from
the signoff run of commit 0c8c450 (schematic, power-down window 150 to
195 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, power-down
     - VDDD, power-down
     - Power-down current
     - Wake-up
   * - typical
     - 0.19 uA
     - 0.86 uA
     - 1.06 uA
     - 13.8 ns
   * - slow
     - 0.15 uA
     - 0.93 uA
     - 1.13 uA
     - 22.1 ns
   * - fast
     - 2.12 uA
     - 0.89 uA
     - 3.00 uA
     - 13.7 ns
   * - slow_hot
     - 0.24 uA
     - 0.90 uA
     - 1.19 uA
     - 17.8 ns
   * - cold_high
     - 0.15 uA
     - 0.87 uA
     - 1.03 uA
     - 11.3 ns

The follower base level comes from a replica of the follower and lower-pair
V_BE over a foot resistor, and the foot's switch runs in triode, so its drop
rises with the DAC units' saturation voltage. The tails then sit at 0.26 to
0.38 V, and the DAC units are saturated at every corner, at slow_hot with
1 mV to spare (bias_stack block bench, schematic).

In a power bench run at typical on commit 1c5b62d (signoff sim, schematic)
the steering lines took code 0001 at 110.5 ns, one clock after the load edge
and before release.

6. Trim
-------

The trim is found by pewter_steer.trim from the gains of the 0 and 90 degree
states at the typical corner and 27 C, on the die in hand, and held at every
corner. The search measures codes -16, 0 and 15, interpolates the balance and
then measures the codes within two of it, so each die takes two runs of at
most eight codes. Each trim unit is an rppd-switch-rppd branch between the two
emitters of a lower pair, which carries no DC. Code 0 gives 16 units to each
cell, and a code of n gives the I cell 16 + n and the Q cell 16 - n. The range
is about -1.5 to +1.4 dB, short of the plan's 2.5 dB, and a code moves the
quadrature by about 0.4 degrees, because the cell phase depends on its
degeneration (core_ac block bench, typical, schematic). With the filter
balanced, the typical die takes code 0, and the states bench prints the
distance of the chosen code from the nearer end of the range
(trim_margin_codes), which a project row holds at 2 codes or more in every
mismatch sample.

7. Verification
---------------

Every row of the specification is a row of signoff/phase_shifter.toml, judged
by `signoff run` at the five corners of section 4. The benches are listed
below.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - states
     - Trim on the die at typical and 27 C, then the 16 states by AC from 23
       to 25 GHz at the run's corner, with the collector-emitter voltage of
       every conducting npn13G2 in every state
   * - power
     - The logic as kit cells, clocked at 100 MHz, loads code 0001 in
       power-down. Then release and entry, with IREF from a supply of its own.
       Tail currents of both cells and every npn13G2 probed
   * - function, function_short
     - The RTL through d_cosim loads 16 (or 4) codes, one every clock at
       100 MHz, with a 20 mV tone at 24 GHz. Each code is read in the last
       3.5 ns before the next code reaches the encoder. It must be held by the
       control lines, lie within
       3 deg of the phase of an AC run of the same code, which the bench makes
       after the transient, and within 11.25 deg of code 0000 plus k steps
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

Five faults are planted in copies of the project: crossed steer[0] and
steer[1] in the encoder (caught by the logic bench and by function_short at
typical), a decimal slip in a filter inductor (caught by the states bench), a
typing slip in a follower sink width (caught by the supply current) and a
copied line in the top level, where the Q-side driver of steering group 1
takes steer[0] (caught by the model bench's agreement, because the model is
fitted from blocks driven at the core's own control lines). The layout fault
waits for the layout.

The corner crossings of the specification's ranges are run by `make
crossings`, outside CI, and recorded in doc/crossings.rst.

What has not been run is listed in signoff/pending and in the notes of
doc/failures.
