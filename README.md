# pewter-steer: 4-bit active phase shifter, 24 GHz, IHP SG13G2

pewter-steer is a hard macro for the receive channels of a beam-steered radar.
It rotates the 24 GHz signal of one channel in 16 steps of 22.5 degrees. A
resonance-based differential quadrature all-pass filter splits the input into I
and Q, emitter followers buffer both, and two Gilbert-cell variable-gain
amplifiers on npn13G2 weight and sign them into shared rppd loads. A 3-bit
long-channel sg13_hv current DAC splits one constant tail current between the
two cells. A bias block with power-down lets the array be duty-cycled between
chirps. The code register and encoder are SystemVerilog on sg13g2_stdcell at
1.2 V. The method follows Koh and Rebeiz, "0.13-um CMOS Phase Shifters for X-,
Ku-, and K-Band Phased Arrays", Sections II and III, moved to SiGe bipolar
devices.

```
 RFIN_P/N ──► QAF ──I──► followers ──► VGA_I (lower pair + sign quad) ──┐
  100 Ω      R,L,C ─Q──► followers ──► VGA_Q (lower pair + sign quad) ──┴─► rppd loads ──► RFOUT_P/N (50 fF each)
                                            ▲ tail_i        ▲ tail_q
 IREF ──► bias ──gate line (always on)──► DAC (3 steering groups, constant total)
 PD ────► bias (level shifter, sg13_hv switches, held base level)
 CLK, RST_N, LOAD, CODE[3:0] ──► code register ──► encoder ──► steer, sign (1.2 V) ──► DAC, shifters
 TRIM[4:0] (static, 1.2 V) ──► I/Q gain trim
```

## Results

Results of the signoff run of commit 0c8c450 in a clean clone (CI check, 2026-12-20), all from schematics with estimated wire loads (the core is not drawn yet). Worst is the worst value over the five corners (typical, slow, fast, slow_hot and cold_high), or over the 30 fixed-seed mismatch samples at typical and at slow where the row says so.

| Row of the specification | Limit | Worst | Where | Status |
|---|---|---|---|---|
| RMS phase error after trim, 24 GHz | at most 9 deg | 4.59 deg | slow | met, schematic |
| RMS phase error after trim, mismatch | at most 9 deg | 8.92 deg | slow, sample 6 | met, schematic |
| RMS gain error after trim | at most 1.5 dB | 0.61 dB | slow_hot | met, schematic |
| RMS gain error after trim, mismatch | at most 1.5 dB | 0.80 dB | slow, sample 6 | met, schematic |
| Average differential gain | at least -4 dB | 5.23 dB | slow_hot | met, schematic |
| S11 in every state, 23 to 25 GHz | at most -10 dB | -16.9 dB | fast | met, schematic |
| npn13G2 collector-emitter voltage, active | at most 1.5 V | 1.09 V | fast | met, schematic |
| Wake-up, both tails within 2% | at most 50 ns | 22.1 ns | slow | met, schematic |
| Power-down current, VDD and VDDD, logic clocked | at most 5 uA | 3.00 uA | fast | met, schematic |
| Supply current, typical | at most 16 mA | 12.7 mA | typical | met, schematic |
| npn13G2 collector-emitter voltage, entry and release | at most 1.5 V | 1.379 V | cold_high | met, schematic |
| Codes in place, 16-code transient with the logic | at least 16 | 16 | typical | met, schematic |
| Codes in place, 4-code transient | at least 4 | 4 | every corner | met, schematic |
| Least mu factor, 1 to 300 GHz, 16 states | at least 1 | 1.030 | fast | met, schematic |
| Model against transistors, RMS phase difference | at most 2 deg | 0.54 deg | fast | met, model and schematic |
| Input P1dB (stretch) | at least -3 dBm | -11.3 dBm | typical | missed, model |
| Logic bench failures, codes checked, unknowns after reset | 0, 16, 0 | 0, 16, 0 | no corner | met |
| Stock flow setup and hold slack, route violations | 0 ns, 0 ns, 0 | 6.63 ns, 0.088 ns, 0 | slow and fast library corners | met |

The project's own rows were met in the same run: the trim lies 6 codes or more from either end of its range in every sample, VDD less V(IREF) is 0.818 V or more, the ringing after a small input step is 1e-4 or less of the response, and the model's input P1dB lies 0.23 dB from a transistor tone sweep in state 0010. The worst slow mismatch sample leaves 0.08 deg of the phase limit, so the extraction of the core has no room left in that row. The layout of the core, its DRC, LVS and extraction, and the layout fault are not built yet; `signoff/pending` lists them, and CI prints that list. The corner crossings run outside CI are recorded in doc/crossings.rst.

## Setting up and running

The project needs the machine's EDA tools: ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every
row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that the rows listed in `signoff/pending`
still fail.

    python3 -m pip install -r requirements.txt
    make sim        # the 16 states at the typical corner, with their table
    make test       # what CI runs: pytest, then signoff run on each configuration

`make sim CORNER=slow` runs another corner. `make gates` synthesises the logic with Yosys and turns it into a netlist of kit cells for the power bench, and `make benches` writes the generated decks. `make crossings` runs the states, power and stability benches at the corner crossings of benches/crossings/crossings.toml, outside CI, and doc/crossings.rst records what they gave. `make plots` redraws the datasheet curves in doc/plots from a signoff run folder (with the packages of requirements-docs.txt). `make block DECK=benches/blocks/qaf_ac.sp CORNER=fast` runs one block bench by hand.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and the top level |
| benches/ | The sign-off decks (`power.sp` and `stability.sp` are written by `make benches`), the crossing corners and hand-run block benches |
| logic/ | RTL, its testbenches and the stock-flow set-up |
| model/ | The Verilog-A model, compiled with OpenVAF by its bench |
| pewter_steer/ | Measurements, trim, bench commands and the code table |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review and notes on design failures |
| tests/ | pytest tests, their cases and the planted faults |
