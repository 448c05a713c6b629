.. ==============================================================================
.. integration.rst   design failures met when the blocks were joined
.. ==============================================================================

Integration failures
====================

1. Phase turning the wrong way
------------------------------

The first whole-circuit run of the states bench at typical (schematic) gave
state errors
of close to minus 45 degrees times the code, so the phase fell by one step
with each code instead of rising. The filter's Q output lags I by 90 degrees,
and the code table assumes that a positive Q weight advances the phase. Q now
enters the core with its two lines exchanged in the top level, and the same
bench at typical then gave 1.9 degrees RMS after trim (schematic).

2. Gains of 20 to 40 dB from the states bench
---------------------------------------------

ngspice's wrdata names a complex vector twice, once over its real and once
over its imaginary column. The reader took every column as a real vector, so
gain and phase came from real parts alone. The reader now pairs repeated
names into complex vectors, and a test holds it to a file that ngspice wrote.

3. Control lines that did not follow the logic
----------------------------------------------

With the code register and encoder run through d_cosim and Icarus, steer2
and steer1 kept stale levels while steer0 and the signs moved. ngspice 45
dropped output changes of one d_cosim instance that came together or within
a few tens of picoseconds. The testbench wrapper now releases the five lines
200 ps apart, and the function benches read the lines back in every window
and count a code as in place only when the lines hold it. A second cause was
the bench's own clock, whose rising edges fell 5 ns away from the load
pulses, so no code was ever loaded. The clock now rises on the load edges.

4. A function bench of half an hour
-----------------------------------

function_short took 25 minutes at typical (schematic, one signoff sim run). The run spent most of its time
loading about 380 PSP devices, and the global reltol of 1e-4 doubled the
number of time points. The 80 follower sink units, which need no matching,
became one device a follower, the control drivers lost their extra buffers,
and reltol went back to the default. The same bench at typical then took
5 minutes.

5. Fast corner that would not converge
--------------------------------------

The core alone, with ideal drives at its follower bases, found no operating
point at the fast corner. The whole circuit, with the bias block and the
filter in place, converges at every corner in the states, power and model
benches, so no change was made for it.

6. A code loaded in power-down that missed the encoder
------------------------------------------------------

The register clock is gated in power-down. With the gate enabled by not PD
alone, a code loaded in power-down was dropped, and the logic bench gave 9
failures (phase_logic RTL, Icarus). Enabled by not PD or LOAD, the load
reached the code register but not the encoder, whose outputs are registered
one edge later, so a load on the last edge before PD left the old code on
the steering lines until release (logic bench, 10 failures). A register now
holds LOAD for one clock and keeps the gate open for that extra edge, and the
same bench gives no failures.

7. Negative input resistance near 63 GHz
----------------------------------------

The stability bench at the fast corner (schematic, first cut of the filter)
gave a least Edwards-Sinsky mu factor of -1.41 in states 0000, 0100, 1000 and
1100, with the input reflection at 1.005 to 1.008 between 62 and 65 GHz. The
followers, which drive the capacitive lower-pair bases, show a negative input
resistance, and the filter's inductors near their resonance let it reach the
input. A copy of the same bench run outside CI before commit 9baf208, with 30 or 60 ohm of rppd in series
with each follower base gave mu of 1.035 and a peak input reflection of 0.96
or 0.92. The rppd resistors that now sit across the filter inductors, added
to balance I against Q, also damp that resonance, and the same bench then
gave a least mu of 1.030 (at 300 GHz, set by the output) and a peak input
reflection of 0.77 between 30 and 150 GHz at the fast corner (stability
bench, schematic). No base resistor was added. A 10 mV input step leaves
no ringing that the bench can see (ratio 5e-5) before or after the change,
because the 100 ohm source keeps the input loaded.

8. An AC comparison that the co-simulated logic could not share
----------------------------------------------------------------

The function benches first ran their AC comparison in the same ngspice
session as the transient, with a series source on each control line to set
the code's levels. ngspice can run an Icarus co-simulation once in a
session, so the operating points after the transient warned of mismatched
co-simulator ports, which voids the run. The function benches are now
command benches that run the transient and the AC deck one after the other,
each with the run's own model header and cells.

9. CI over its CPU budget
-------------------------

With five corners and 60 mismatch runs the CI check of commit 4fe33a5 took
207 CPU-minutes of user time, against the plan's 150. The power bench, which
now carries the logic as transistors with a 100 MHz clock, was cut from 650
to 450 ns, and the planted steering slip and the filter inductor slip were
aimed at rows that run at typical alone, because a slip in the wiring shows
at one corner. The function benches now load their first code on the first
clock after reset and step at 2.5 ps instead of 2 ps. The CI check of commit
0c8c450 then took 168 CPU-minutes. The longer time step saved little, and
why was not analysed.
Every operating point of the states bench falls back to gmin stepping (32 a
run), and .options itl1, noopiter, gmin, rshunt and nodesets on the
sign-shifter latches did not remove it in runs of the states deck at
typical outside CI before commit 53b1b7b. Nodesets on every node, taken from one operating point of the same
die, did not remove it either: a state with other steering levels still fell
back to gmin stepping in 3 to 5 of 5 operating points (runs outside CI
before commit f125cab).

The states bench then ran two operating points a state, one for the probes
and one inside the AC run. With ngspice's keepopinfo the AC run keeps its
own as a plot, and the probes now read it there. The trim search used to run
five codes around its first guess, and now runs the guess and its two
neighbours, then single codes until the best code's neighbours are all
simulated. A states run at typical (schematic, `signoff sim` outside CI before commit
f125cab) fell from 44 to 35 s with the same figures. With these changes and the function benches of note
10, the CI check of commit 3e00584 took 1356 s of wall time on 8 cores and
121 CPU-minutes of user time, and its run folders add up to 123 minutes.

10. The function benches saw each code a clock early
----------------------------------------------------

Through d_cosim the encoder's outputs moved about 1.3 ns after the load edge,
while the encoder registers the code one clock after it, as the logic bench
and the gate netlist show. The read-back of a function_short transient at
typical (CI check of 82d8387) has steer2 moving at 31.28 ns for a load edge at
30 ns. Cause: the adc_bridge on the logic inputs had separate low and high
thresholds, 0.3 and 0.7 of VDDD, and gives an unknown level between them. Each
clock edge then reached the Verilog as 0 to x and x to 1, two rising edges, so
the register took the code on the first and the encoder on the second. The
bridge now has one threshold at half of VDDD. In a function_short run at
typical after the change (schematic, `signoff sim` outside CI before commit
3e00584) the lines move 1.3 ns after the clock edge that follows the load
edge, one clock later than before.

With the true latency known, the benches load one code every clock instead of
every two. Each window closes 0.5 ns before the next code reaches the encoder,
so the outputs have 6 ns to settle, as they had before for the gates. In that
run all four codes were in place, within 0.9 deg of their AC phases, and the
transient ends at 60.5 ns instead of 90.5 ns.

11. CI over its wall-time aim on the extracted core
---------------------------------------------------

The specification aims CI at 30 minutes on 8 cores. The CI check of commit
912f975 on the extracted core took 2289 s. signoff starts the runs in the
order of the rows, and the locked rows of the states bench come first, so the
16-code function transient at typical, the longest single run, started only
after about 63 states runs had ended. The planted faults run after the rows,
and the longest of them is a four-code transient at typical. The core's own
configuration ran before the macro's.

A profile of a 12 ns piece of the four-code transient at typical (perf,
extracted core, commit 912f975) put 57 % of the time in the kit's PSP model
and its maths library calls and under 0.2 % in the co-simulated logic. The
24 GHz tone ran through the whole transient, so the time step stayed near
2 ps between the windows too, where nothing is read. The tone now runs in
bursts, fully on from 1.5 ns before each window to its end, with 0.3 ns ramps,
and the largest time step is 20 ps instead of 2.5 ps. Between the windows the
step grows. The figures of these runs are given below (outside CI with
`signoff sim ... --samples 0`, extracted core). The burst runs of
function_short used a copy of commit 912f975 with the burst source, and the
16-code run commit 300a1fa. The steady runs at slow_hot and of the 16 codes
are those of the CI check of commit 0d4f065.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Worst to AC
     - Worst to ideal
   * - function_short, typical, steady tone
     - 397 s
     - 1.90 deg
     - 2.22 deg
   * - function_short, typical, bursts from 2.5 ns, 10 ps largest step
     - 277 s
     - 1.59 deg
     - 2.40 deg
   * - function_short, typical, bursts from 1.5 ns, 20 ps largest step
     - 217 s
     - 1.60 deg
     - 2.40 deg
   * - function_short, slow_hot, steady tone
     - 
     - 2.29 deg
     - 
   * - function_short, slow_hot, bursts from 1.5 ns
     - 229 s
     - 2.05 deg
     - 2.18 deg
   * - function, typical, steady tone
     - 
     - 2.11 deg
     - 2.50 deg
   * - function, typical, bursts from 1.5 ns
     - 762 s
     - 1.80 deg
     - 2.54 deg

The two burst settings give the same phases within 0.01 deg, so the windows
see a settled tone. The phase against AC improves by about 0.3 deg, and why
was not analysed. The two configurations also run side by side in
`make signoff`, each into its own log, so the core's short check no longer
waits in front of the macro's.
