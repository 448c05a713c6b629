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

Results of the signoff run of commit a3224dc in a clean clone beside the shared files (CI check, 2026-12-24, 1778 s of wall time on 8 cores and 161.9 CPU-minutes of user time for the whole of CI). The core (both VGAs, the loads and the DAC) is simulated as extracted from its layout; the filter, bias block and logic are schematics with estimated wire loads for the routes outside the core. Worst is the worst value over the five corners (typical, slow, fast, slow_hot and cold_high), or over the 30 fixed-seed mismatch samples at typical and at slow where the row says so. signoff/core.toml ends in SIGNOFF PASS and signoff/phase_shifter.toml in SIGNOFF OPEN: two project rows fail, and both stand in signoff/pending.

| Row of the specification | Limit | Worst | Where | Status |
|---|---|---|---|---|
| RMS phase error after trim, 24 GHz | at most 9 deg | 4.79 deg | slow_hot | met, extracted |
| RMS phase error after trim, mismatch | at most 9 deg | 8.13 deg | slow, sample 4 | met, extracted |
| RMS gain error after trim | at most 1.5 dB | 0.82 dB | slow_hot | met, extracted |
| RMS gain error after trim, mismatch | at most 1.5 dB | 0.81 dB | slow, sample 26 | met, extracted |
| Average differential gain | at least -4 dB | -0.94 dB | slow_hot | met, extracted |
| S11 in every state, 23 to 25 GHz | at most -10 dB | -18.6 dB | cold_high | met, extracted |
| npn13G2 collector-emitter voltage, active | at most 1.5 V | 1.02 V | fast | met, extracted |
| Wake-up, both tails within 2% | at most 50 ns | 21.1 ns | slow | met, extracted |
| Power-down current, VDD and VDDD, logic clocked | at most 5 uA | 4.30 uA | fast | met, extracted |
| Supply current, typical | at most 16 mA | 12.96 mA | typical | met, extracted |
| npn13G2 collector-emitter voltage, entry and release | at most 1.5 V | 1.364 V | cold_high | met, extracted |
| Codes in place, 16-code transient with the logic | at least 16 | 16 | typical | met, extracted |
| Codes in place, 4-code transient | at least 4 | 4 | every corner (code 0101 0.46 deg from its AC phase at slow_hot) | met, extracted |
| Least mu factor, 1 to 300 GHz, 16 states | at least 1 | 1.011 | fast | met, extracted |
| Model against transistors, RMS phase difference | at most 2 deg | 0.23 deg | slow_hot | met at every corner, model and extracted |
| Input P1dB (stretch) | at least -3 dBm | -11.24 dBm | slow | missed, model |
| Logic bench failures, codes checked, unknowns after reset | 0, 16, 0 | 0, 16, 0 | no corner | met |
| Stock flow setup and hold slack, route violations | 0 ns, 0 ns, 0 | 6.63 ns, 0.088 ns, 0 | slow and fast library corners | met |

The project's own rows in the same run: the trim lies 6 codes or more from either end of its range in every sample, and moves the 90 deg state by 0.081, 0.059 and 0.078 deg a code at typical, slow and fast against the project's 0.1 (the phase-neutral trim, datasheet section 6); VDD less V(IREF) is 0.90 V or more, the ringing after a small input step is 5e-5 or less of the response, the largest terminal-pair voltage of any MOS is 0.96 of its rating (the bias block's copy pair at cold_high, after release), and the model's input P1dB lies 0.18 dB from a transistor tone sweep in state 0010. Halving the step in the function benches' reading windows moves no code by more than 0.093 deg and 0.021 dB (function_step at typical). With both supplies rising from zero, PD held high and released 1 us after both are in range (datasheet, section 5), no conducting npn13G2 sees more than 1.377 V collector-emitter (cold_high, start-up bench); a release 50 ns after 100 ns ramps reaches 2.02 V, printed to show why the sequence is stated. Two project rows are missed: the RMS phase error at every corner against 3.5 deg (4.79 deg at slow_hot, after three recorded attempts, design review R19) and the worst mismatch sample at slow against 6.5 deg (8.13 deg, sample 4, where the followers' mismatch alone moves the 90 deg state by about 6 deg). The drawn core passes signoff/core.toml: zero DRC errors in the kit's deck, LVS of the core and its two blocks, extraction, and each DAC steering group's share of the tails within 0.22 of a unit at every corner. pytest finds every part of N+ Activ in the core and its blocks within the 20 um of the latch-up rule LU.b of a substrate tie, which the kit's deck asks only of each shape as a whole. The core measures 248 x 355 um (88,150 um2). Its route and current-density tables are generated from the drawing (datasheet, section 7), and every wire and via carries the largest current of any state at 105 C within the kit's figure. The mismatch contributions of each device group are tabulated in "Mismatch contributors" (make contributors). `signoff/pending` lists what is still open, and CI prints that list: the stretch P1dB row, the printed early-release row of the start-up bench, the two project rows above, and the part of design review R18 that area cannot mend under the kit's mismatch model of npn13G2. The corner crossings, run outside CI on the extracted core of commit bafa01f, before the core's RF redraw, are recorded in "Corner crossings".

## Setting up and running

The project needs the machine's EDA tools: ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts, Magic
and Netgen (which signoff runs), KLayout's Python module, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of
the specification. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that the rows listed in `signoff/pending`
still fail.

    python3 -m pip install -r requirements.txt
    make sim        # the 16 states at the typical corner, with their table
    make test       # what CI runs: pytest, then signoff run on each configuration

`make sim CORNER=slow` runs another corner. `make layout` draws the core with layout/core.py (build/layout/core.gds, never committed) and writes the extracted netlist that the macro's benches simulate, and `make layout-plot` redraws its picture in doc/plots. `make gates` synthesises the logic with Yosys and turns it into a netlist of kit cells for the power bench, and `make benches` writes the generated decks. `make crossings` runs the states, power and stability benches at the corner crossings of benches/crossings/crossings.toml, outside CI, and the document "Corner crossings" records what they gave. `make plots` redraws the datasheet curves in doc/plots from a signoff run folder (with the packages of requirements-docs.txt). `make block DECK=benches/blocks/qaf_ac.sp CORNER=fast` runs one block bench outside CI on the schematic core. `make tables` writes the route and current-density tables of the drawn core (doc/layout_tables.rst) from the drawing itself, and `make routes CORNER=typical` runs the states bench and a stability bench swept to 500 GHz on the extracted core with and without the estimated resistance and inductance of its routes, outside CI (benches/routes/routes.toml). `make contributors CORNER=slow SEEDS="11 27 22"` runs mismatch samples again with mismatch in one device group at a time, outside CI and three runs at a time (benches/contributors/contributors.toml), and writes the document "Mismatch contributors" from the runs.

`make signoff` runs the two configurations side by side, each into its own log under build/logs, and prints each log whole when its run ends, so the output of CI appears in two blocks near its end.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and the top level |
| layout/ | The KLayout script that draws the core, and its plot |
| benches/ | The sign-off decks (`power.sp` and `stability.sp` are written by `make benches`), and the crossing corners, route, contributor and block benches run outside CI |
| logic/ | RTL, its testbenches and the stock-flow set-up |
| model/ | The Verilog-A model, compiled with OpenVAF by its bench |
| pewter_steer/ | Measurements, trim, bench commands and the code table |
| signoff/ | Sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | Datasheet, design review and notes on design failures |
| tests/ | pytest tests, their cases and the planted faults |
