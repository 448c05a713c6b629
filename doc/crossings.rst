.. ==============================================================================
.. crossings.rst   corner crossings run outside CI
.. ==============================================================================

Corner crossings
================

1. Corners
----------

The locked corners move transistors, passives, supply and temperature
together, except slow_hot and cold_high. The crossings below take the other
combinations that the specification's ranges allow: passives against
transistors, and fast and hot at low supply. They are defined in
benches/crossings/crossings.toml, which includes the sign-off configuration,
and `make crossings` runs the states, power and stability benches at each.
Transistors means MOS and HBT together, passives the rppd and MIM corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VDD, VDDD
     - Temperature
   * - fast_wcs_cold_high
     - ff, bcs
     - wcs
     - 2.6 V, 1.32 V
     - -40 C
   * - fast_wcs_hot_low
     - ff, bcs
     - wcs
     - 2.4 V, 1.08 V
     - 105 C
   * - slow_bcs_cold_low
     - ss, wcs
     - bcs
     - 2.4 V, 1.08 V
     - -40 C
   * - fast_hot_low
     - ff, bcs
     - bcs
     - 2.4 V, 1.08 V
     - 105 C

2. Results
----------

The figures below come from one `signoff sim benches/crossings/crossings.toml
states power stability --corner NAME --samples 0` run at each crossing,
outside CI on commit bafa01f, with the core extracted from its layout and the
other blocks as schematics with estimated wire loads. The trim is the one
found on the typical die, code 0, at every crossing. Every row of the
specification and every project row that these benches print is met at all
four crossings. The function, model and compression benches were not run at
the crossings, because the function benches take the longest of all and the
model and compression rows compare the model with the transistors at the
same corner, which the locked corners already do.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_wcs_cold_high
     - fast_wcs_hot_low
     - slow_bcs_cold_low
     - fast_hot_low
   * - RMS phase error after trim
     - at most 9 deg
     - 3.47
     - 4.12
     - 3.56
     - 4.69
   * - RMS gain error after trim
     - at most 1.5 dB
     - 0.45
     - 0.51
     - 0.68
     - 0.60
   * - Average differential gain
     - at least -4 dB
     - 7.65
     - 4.53
     - 3.73
     - 4.60
   * - Worst S11, 23 to 25 GHz
     - at most -10 dB
     - -20.4
     - -20.5
     - -18.5
     - -18.4
   * - Highest npn13G2 collector-emitter voltage, active
     - at most 1.5 V
     - 0.92
     - 0.81
     - 0.97
     - 0.86
   * - Wake-up, both tails within 2 %
     - at most 50 ns
     - 13.2
     - 19.1
     - 18.3
     - 18.9
   * - Power-down current, VDD and VDDD
     - at most 5 uA
     - 1.45
     - 3.83
     - 1.14
     - 3.83
   * - Supply current
     - at most 16 mA
     - 13.69
     - 13.34
     - 11.82
     - 13.29
   * - Highest npn13G2 collector-emitter voltage, entry and release
     - at most 1.5 V
     - 1.282
     - 1.042
     - 1.300
     - 1.071
   * - Least mu factor, 1 to 300 GHz, 16 states
     - at least 1
     - 1.011
     - 1.012
     - 1.017
     - 1.014
   * - Ringing after a 10 mV step
     - at most 0.01
     - 1e-05
     - 1e-05
     - 6e-05
     - 5e-05
   * - VDD less V(IREF)
     - at least 0.5 V
     - 1.28
     - 1.13
     - 0.90
     - 1.13
   * - MOS stress, 16 states
     - at most 1
     - 0.800
     - 0.768
     - 0.906
     - 0.768
   * - MOS stress, power-down entry and release
     - at most 1
     - 0.940
     - 0.843
     - 0.939
     - 0.843

The least mu factor lies at 300 GHz at every crossing, where it is set by the
output's reflection, and not near the filter's resonance.

The largest MOS stress at fast_wcs_cold_high is on a kit logic cell that
drives a steering line (drain-source 1.551 V against 1.65 V, power bench),
at slow_bcs_cold_low on the bias block's copy pair (gate-bulk 1.549 V), and at
both crossings at 105 C on a PMOS latch load of the power-down level shifter
(gate-source 2.781 V against 3.3 V).

The power-down current at fast_wcs_cold_high, 1.45 uA, is almost all the
clock gate's own switching at 100 MHz. An earlier version of the power bench
averaged the supply currents on a 0.1 ns grid, which missed the gate's
current spikes and printed -0.01 uA there. "Power-down current and wake-up
stress", note 6, gives the trace.
