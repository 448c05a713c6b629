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

The figures below come from one `signoff sim` run of the states, power and
stability benches at each crossing on commit 559c3a3, with no mismatch
samples (schematic, estimated wire loads). The trim is the one found on the
typical die, code 0, at every crossing. Every row of the specification and
every project row that these benches print is met at all four crossings.
The function, model and compression benches were not run at the crossings.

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
     - 3.91
     - 4.01
     - 3.65
     - 4.44
   * - RMS gain error after trim
     - at most 1.5 dB
     - 0.40
     - 0.37
     - 0.58
     - 0.46
   * - Average differential gain
     - at least -4 dB
     - 11.18
     - 8.24
     - 7.69
     - 8.51
   * - Worst S11, 23 to 25 GHz
     - at most -10 dB
     - -22.0
     - -21.7
     - -17.2
     - -16.9
   * - Highest npn13G2 collector-emitter voltage, active
     - at most 1.5 V
     - 0.93
     - 0.82
     - 0.97
     - 0.91
   * - Wake-up, both tails within 2 %
     - at most 50 ns
     - 8.5
     - 16.6
     - 20.1
     - 16.0
   * - Power-down current, VDD and VDDD
     - at most 5 uA
     - -0.01
     - 3.53
     - 1.13
     - 3.53
   * - Supply current
     - at most 16 mA
     - 13.35
     - 13.04
     - 11.74
     - 12.96
   * - Highest npn13G2 collector-emitter voltage, entry and release
     - at most 1.5 V
     - 1.297
     - 1.062
     - 1.312
     - 1.100
   * - Least mu factor, 1 to 300 GHz, 16 states
     - at least 1
     - 1.024
     - 1.026
     - 1.037
     - 1.030
   * - Ringing after a 10 mV step
     - at most 0.01
     - 1e-5
     - 1e-5
     - 6e-5
     - 6e-5
   * - VDD less V(IREF)
     - at least 0.5 V
     - 1.20
     - 1.01
     - 0.82
     - 1.01

The least mu factor lies at 300 GHz at every crossing, where it is set by the
output's reflection, and not near the filter's resonance.

At fast_wcs_cold_high the power-down figure is slightly negative. VDD draws
0.16 uA, and about 0.15 uA leaves the macro at its VDDD pin, so the sum of the
two is close to zero. The path from VDD to VDDD at -40 C was not traced. It
does not appear at 105 C, where the power-down row is judged, because VDDD
draws 0.9 to 1.5 uA there.
