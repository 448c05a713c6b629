.. ==============================================================================
.. device_voltages.rst   MOS terminal voltages and rppd vmax warnings
.. ==============================================================================

==========================================
Device voltages: MOS ratings and rppd vmax
==========================================

1. Measurement
==============

The states bench reads the node voltages of every MOS from the operating point
that each of the 16 AC runs keeps, so it adds no analysis. A run at typical
took 47.4 s of user CPU time on commit 912f975 and 46.9 s on commit 071d60b
(one core, ``--samples 0``). The power bench
saves the nodes of every MOS through power-down, release, the active window
and entry again (0 to 450 ns). Both take the largest magnitude of the
gate-source, gate-drain, drain-source and gate-bulk voltage of each device and
divide it by the device's rating. The figure ``mos_stress_ratio_max`` is the
largest of these ratios, so 1 is the limit, and the log names the device and
the terminal pair. The power bench reads the voltages on the 0.1 ns grid that
``linearize`` writes, so a peak narrower than that can be missed. Each run folder holds ``mos_stress.txt`` with every device.
The project rows ``mos_stress_states`` and ``mos_stress_power`` hold the
figure at 1 or less at every corner.

The states bench covers 226 MOS devices: 110 in the extracted core (DAC
units, steering and trim switches, follower sinks), 54 in the bias block and
its two sign shifters, and 62 in the 20 kit logic cells of the top level. The
power deck is written from the schematics, with the core's nets named as its
extraction names them. The two spare trim switches of the I cell have their
gates on vss and sit on nets that the drawing leaves unlabelled, so the power
bench covers the other 224 devices. The trim switches beside them see the same
voltages. The logic block that the power bench runs beside the macro is not
counted.

The ratings are taken from the SG13G2 Process Specification, Rev. 1.2, and
are listed in the following table. The document states its limits as V_GS
alone, and the benches apply the same figure to every terminal pair.

=========== ========= =====================================================
Devices     Rating    Source
=========== ========= =====================================================
sg13_lv     1.65 V    Sections 2.1 to 2.3 (NMOS, PMOS, iNMOS), V_GS at most
                      1.65 V at 125 C
sg13_hv     3.3 V     Sections 2.4 to 2.6 (HV-NMOS, HV-PMOS, HV-iNMOS), V_GS
                      at most 3.3 V at 27 C, for gate lengths of 0.6 um and
                      more (NMOS) and 0.5 um and more (PMOS)
=========== ========= =====================================================

Section 1 (General Information) of the same document gives the thin oxide for
1.2 V logic and the thick oxide for a 3.3 V supply. The kit's own logic cells
are characterised up to 1.65 V, which agrees with the thin-oxide figure. The
sg13_hv NMOS switches of the bias block at l = 0.45 and 0.5 um are shorter
than the length for which the 3.3 V limit is stated. They see at most VDD plus
the latch undershoot of section 3.

2. Results
==========

The figures of the current design are listed in the following table
(extracted core, run outside CI with ``signoff sim signoff/phase_shifter.toml
BENCH --corner NAME --samples 0``). The states rows ran on commit 071d60b and
the power rows at slow and fast on commit 0ebc8cf, whose circuits are the
same. The slow_hot power row ran with the netlist of 071d60b before its
comments were written, and with the core's devices under their extracted
names.

=========== ========= ======= ======================= ============== ========
Bench       Corner    Ratio   Device                  Pair           Voltage
=========== ========= ======= ======================= ============== ========
states      typical   0.841   bias xmcas              gate-bulk      1.388 V
states      slow_hot  0.879   bias xmcas              gate-bulk      1.450 V
power       slow      0.938   bias xmcas              gate-bulk      1.548 V
power       slow_hot  0.934   bias xmcas              gate-bulk      1.541 V
power       fast      0.948   core xvi_xts1 (trim)    gate-drain     1.565 V
states      cold_high 0.909   bias xmcas              gate-bulk      1.500 V
power       cold_high 0.961   bias xmcas              gate-bulk      1.586 V
=========== ========= ======= ======================= ============== ========

The cold_high rows ran on commit 43dec5b, whose circuits are the same. The
copy pair keeps the least margin there, 3.9 % under its rating 2 ns after
release, because the thresholds are highest at -40 C.

Before the copy pair of the bias block was widened (tree of commit 95fb554,
same command), the states bench gave 0.901 at typical, 0.955 at slow_hot and
0.958 at cold_high, and the power bench 0.992 at slow and 1.017 at slow_hot,
each on the copy diode xmcas from gate to bulk. "Bias block: design failures
and results", section 2.11, gives the cause and the fix.

3. Largest stresses
===================

The copy pair of the bias block has its gate on the iref pin and its bulk on
vss, so its gate-bulk voltage is the iref pin voltage. The release kick on
ndac lifts it by 0.04 to 0.10 V for a few nanoseconds, which is why the power
bench reads more than the states bench at the same corner.

At the fast corner the largest stress is on the core's sg13_lv trim switches.
In power-down the lower pairs follow the held follower base level, so the
emitter networks rise to 1.52 V (power bench, fast) while the switch gates sit
at 0 V. The off switches then see 1.565 V from gate to drain and source. That
figure moves with the held base level in power-down, and the row
``mos_stress_power`` holds it.

The sg13_hv PMOS latch loads of the power-down level shifter (xlsp1, xlsp2)
see the largest sg13_hv voltage, 3.003 V from drain to source at fast (ratio
0.910), because their latch nodes undershoot to -0.40 V at the power-down
entry edge of the bench, which is 50 ps.

4. rppd vmax warnings
=====================

The R3 CMC model of the kit's rppd prints ``V(i1,c)`` or ``V(i2,c)`` "voltage
is greater than specified by vmax" when the voltage from a resistor end to its
body node exceeds its vmax parameter. The kit's rppd card sets no vmax, so the
model's default of 9.9e9 V applies. The warnings appear while ngspice looks
for each operating point, before the first result is written, and none of
them can come from a converged point.

The states bench reads the names from its log and prints the final operating
point across each warned resistor: ``rppd_vmax_warned`` is their number and
``rppd_warned_voltage_max_v`` the largest voltage between any two of their
terminals over the 16 states. The figures are listed in the following table
(extracted core, states bench on commit 071d60b).

=================================== ============= =============
Quantity                            typical       slow_hot
=================================== ============= =============
rppd warned, of 49                  32            48
Largest voltage, any pair (V)       0.856         2.400
Emitter networks, end to body (V)   0.856         0.942
Emitter networks, across (V)        0.034         0.029
Loads and sign levels, across (V)   no warning    0.356
=================================== ============= =============

At typical every warned resistor is in the core's emitter networks
(degeneration and trim). At slow_hot the loads, the sign-shifter level
resistors and the filter's base resistors are warned as well, and the
largest voltage is VDD from the supply end of a load or a level resistor to
its body. The number warned changes with the Newton path (16 at typical with
the 80 um copy pair of commit 4179b1c, none at cold_high on the tree of
commit 95fb554). Every final voltage is at least nine orders below the
model's limit, so the warnings are harmless. They are left in the logs.
