# ==============================================================================
# model.py   model bench: block decks, model card, OpenVAF model, agreement
# ==============================================================================
"""Command bench of the Verilog-A model, fitted to block simulations at the
run's own corner and compared there with the transistors. Trim code 0 is
used in every run, blocks, model and whole circuit alike. The fits of the
model's parameters are in model_fit.py; this file holds the block decks,
the model card, the model and transistor runs and the bench."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import codes, measure, netlist, simulate
# FitError is raised here for compression.py, which names it model.FitError.
from .model_fit import (FOLLOW_CORNER, WEIGHT_TERMS, FitError, check_signs, fit_filter, fit_limit, fit_output,
                        fit_weight, group_shares, limit_exponent, output_elements)

ROOT = simulate.ROOT
SOURCE = ROOT / "model" / "phase_shifter.va"
FREQUENCY = simulate.FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
TRIM = 0

FILTER_SWEEP = (12e9, 36e9, 25)
OUTPUT_SWEEP = (2e9, 40e9, 20)
# The core block runs the steer words of the code table with both signs, for
# the sign check, and the DAC's other words with sign 0, so the weight fit
# has more conducting shares (0.175, 0.325, 0.5 twice, 0.675, 0.825 and 1 for
# each cell) than its law has terms.
SIGN_STEERS = (0b111, 0b110, 0b100, 0b001, 0b000)
WEIGHT_STEERS = (0b101, 0b011, 0b010)
CORE_STATES = tuple((steer, sign) for steer in sorted(SIGN_STEERS + WEIGHT_STEERS, reverse=True)
                    for sign in ((0, 1) if steer in SIGN_STEERS else (0,)))
# Tone drives at the I follower bases, differential peak volts. The first sets
# the small-signal gain, the rest span the compression of the core.
TONE_DRIVES_V = (0.005, 0.04, 0.07, 0.1, 0.14, 0.19, 0.26, 0.36)
TONE_STEERS = (0b111, 0b100)
# The window holds whole periods, so harmonics do not leak into the fundamental.
TONE = {"step": 1e-12, "stop": 0.4e-9, "window": (0.4e-9 - 4 / FREQUENCY, 0.4e-9)}
# One level far below compression sets the small-signal gain, three more show
# the sweep starts linear, then 1 dB steps from -20 to +10 dBm, across every
# state's compression (-11 to -7 dBm at the five corners) with 13 dB to spare
# above the stretch goal of -3 dBm. The grid holds the levels of the
# compression bench's transistor sweep from -30 dBm up.
LEVELS_DBM = np.concatenate([[-50.0, -35.0, -30.0, -25.0], np.arange(-20.0, 10.5, 1.0)])
TRANSIENT = {"step": 0.5e-12, "stop": 1.5e-9, "window": (1.0e-9, 1.5e-9)}


# ==============================================================================
# Reading ngspice results
# ==============================================================================
def read_table(path):
    """Columns of a wrdata file as {name: array}. With wr_vecnames each complex
    vector names both of its columns, real and imaginary part."""
    path = pathlib.Path(path)
    if not path.exists():
        raise simulate.SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise simulate.SimulationError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise simulate.SimulationError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise simulate.SimulationError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    found = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            found[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            found[name] = data[:, index]
            index += 1
    return found


def column(table, name):
    if name not in table:
        raise simulate.SimulationError(f"no column {name} in the results")
    return table[name]


# ==============================================================================
# Block decks
# ==============================================================================
TOP = ROOT / "circuits" / "phase_shifter.spice"


def top_instances(text=None):
    """The analog instance lines of the top level (filter, core, bias, wire
    loads) with vss tied to ground, so every block deck wires them exactly
    as the macro does."""
    text = TOP.read_text() if text is None else text
    cells = netlist.subcircuits(text)
    if "phase_shifter" not in cells:
        raise simulate.SimulationError("the top level phase_shifter is not defined")
    found = {}
    for line in cells["phase_shifter"][1]:
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell in ("qaf", "core", "bias", "wires"):
            found[cell] = " ".join([name, *("0" if node == "vss" else node for node in nodes), cell])
    missing = {"qaf", "core", "bias", "wires"} - set(found)
    if missing:
        raise simulate.SimulationError(f"the top level lacks {sorted(missing)}")
    return found


def block_levels(code, trim=TRIM):
    """Logic level of every control line of the core and bias, as the top
    level's drivers set them with pd low."""
    state = codes.controls(code).levels()
    levels = {}
    for bit in range(3):
        levels[f"steer_i{bit}"] = state[f"steer{bit}"]
        levels[f"steer_q{bit}"] = 1 - state[f"steer{bit}"]
    for cell in ("i", "q"):
        levels[f"sign_{cell}p"] = state[f"sign_{cell}"]
        levels[f"sign_{cell}n"] = 1 - state[f"sign_{cell}"]
    for name, level in codes.trim_levels(trim).items():
        levels[f"trim_p{name[4:]}"] = level
        levels[f"trim_n{name[4:]}"] = 1 - level
    return levels


def steer_levels(steer, sign):
    """Control levels of a steer word with both signs set alike. Steer words
    that no code uses with that sign still exist in the DAC."""
    levels = block_levels(0)
    for bit in range(3):
        levels[f"steer_i{bit}"] = steer >> bit & 1
        levels[f"steer_q{bit}"] = 1 - (steer >> bit & 1)
    for cell in ("i", "q"):
        levels[f"sign_{cell}p"] = sign
        levels[f"sign_{cell}n"] = 1 - sign
    return levels


def level_alters(levels, vddd):
    return [f"alter v{name} dc = {vddd * level:g}" for name, level in levels.items()]


def block_text(extra, levels, vddd, with_filter=False):
    """Supplies, bias, core, wire loads and output loads, with control lines
    as DC sources. Without the filter the input pins are grounded, because a
    node held by capacitors alone has no DC solution."""
    blocks = top_instances()
    if with_filter:
        extra = [*extra, blocks["qaf"]]
    else:
        extra = [*extra, "vpinp   rfin_p  0  0", "vpinn   rfin_n  0  0"]
    lines = [
        *simulate.SUPPLY_LINES,
        "cloadp  rfout_p 0  50f",
        "cloadn  rfout_n 0  50f",
        blocks["bias"], blocks["core"], blocks["wires"], *extra,
    ]
    lines += [f"v{name:<8} {name:<8} 0  {vddd * level:g}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


def deck(title, env, body, control):
    includes = [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    settings = ["set wr_vecnames", "set wr_singlescale"]
    return "\n".join([f"* {title}", *includes, body, ".control", *settings, *control, ".endc", ".end", ""])


def sweep(span):
    start, stop, points = span
    return f"ac lin {points} {start:g} {stop:g}"


# ------------------------------------------------------------------------------
# Filter with its follower load
# ------------------------------------------------------------------------------
def run_filter(env, folder):
    """The filter from the 100 ohm source into the core at code 0010, where
    both cells carry half the tail."""
    vddd = float(env["vddd"])
    extra = [
        "vsrcp   srcp    0  dc 0 ac 0.5 0",
        "vsrcn   srcn    0  dc 0 ac 0.5 180",
        "rsrcp   srcp    rfin_p  50",
        "rsrcn   srcn    rfin_n  50",
    ]
    body = block_text(extra, block_levels(2), vddd, with_filter=True)
    control = [sweep(FILTER_SWEEP),
               "wrdata filter.txt v(rfin_p) v(rfin_n) v(ip) v(in) v(qp) v(qn)"]
    simulate.run(deck("filter block", env, body, control), folder, "filter")
    table = read_table(folder / "filter.txt")
    response = {
        "frequency": column(table, "frequency"),
        "pins": column(table, "v(rfin_p)") - column(table, "v(rfin_n)"),
        "i": column(table, "v(ip)") - column(table, "v(in)"),
        "q": column(table, "v(qp)") - column(table, "v(qn)"),
    }
    return response


def section(log, label):
    match = re.search(rf"(?s)begin {label}\n(.*?)end {label}\n", log)
    if not match:
        raise simulate.SimulationError(f"the log holds no results for {label}")
    values = simulate.printed(match[1])
    if not values:
        raise simulate.SimulationError(f"the log prints nothing under {label}")
    return values


# ------------------------------------------------------------------------------
# Core from ideal drives at the follower bases
# ------------------------------------------------------------------------------
DRIVES = {"i": ("ip", "in"), "q": ("qp", "qn")}


def drive_lines():
    """Drives in series with the follower base level. Ideal sources to
    ground at the bases fail the operating point at the slow corner."""
    return [f"v{node:<7} {node:<7} vbase  dc 0 ac 0" for node in ("ip", "in", "qp", "qn")]


def drive_alters(cell, magnitude):
    plus, minus = DRIVES[cell]
    return [f"alter v{plus} acmag = {magnitude:g}", f"alter v{minus} acmag = {magnitude:g}",
            f"alter v{minus} acphase = 180"]


def cell_currents(text):
    """Names of the quad devices of each cell, whose collectors sit on the
    outputs and carry that cell's tail."""
    devices = netlist.transistors(text, top_instances()["core"])
    found = {"i": [], "q": []}
    for device in devices:
        for cell in found:
            if re.search(rf"\.xcore\.xv{cell}[._]", device.device) and device.collector in ("rfout_p", "rfout_n"):
                found[cell].append(device.device)
    if not found["i"] or not found["q"] or len(found["i"]) != len(found["q"]):
        raise simulate.SimulationError(f"quad devices of the two cells not found: {found}")
    return found


def run_core(env, folder):
    """Each cell's complex gain at 24 GHz from its follower bases to the
    output, at the share of every steer word, with both signs where the
    code table uses the word. Then the differential output impedance at
    code 0010. The quad currents are printed after the first AC analysis of
    a state, whose operating point they are, so no state solves a third."""
    vddd = float(env["vddd"])
    text = pathlib.Path(env["netlist"]).read_text()
    quads = cell_currents(text)
    extra = [*drive_lines(), "iprobe  rfout_n rfout_p dc 0 ac 0"]
    body = block_text(extra, block_levels(0), vddd)

    control, labels = [], []
    for steer, sign in CORE_STATES:
        label = f"core{steer}s{sign}"
        labels.append((label, steer, sign))
        control += level_alters(steer_levels(steer, sign), vddd)
        for cell in DRIVES:
            other = "q" if cell == "i" else "i"
            control += drive_alters(other, 0) + drive_alters(cell, 0.5)
            control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            if cell == "i":
                control += [f"echo begin {label}"]
                control += [f"print @{device}[ic]" for devices in quads.values() for device in devices]
                control += [f"echo end {label}"]
            control += [f"wrdata {label}{cell}.txt v(rfout_p) v(rfout_n) v(ip) v(in) v(qp) v(qn)", "destroy all"]
    control += drive_alters("i", 0) + drive_alters("q", 0) + level_alters(block_levels(2), vddd)
    control += ["alter iprobe acmag = 1", sweep(OUTPUT_SWEEP), "wrdata output.txt v(rfout_p) v(rfout_n)"]
    log = simulate.run(deck("core block", env, body, control), folder, "core")

    cells = {"i": [], "q": []}
    for label, steer, sign in labels:
        currents = section(log, label)
        wanted = [f"@{device}[ic]" for cell in quads for device in quads[cell]]
        if any(name not in currents for name in wanted):
            raise simulate.SimulationError(f"{label}: the log lacks quad collector currents")
        current = {cell: sum(currents[f"@{device}[ic]"] for device in quads[cell]) for cell in quads}
        total = current["i"] + current["q"]
        if not total > 0:
            raise simulate.SimulationError(f"{label}: the cells carry no current")
        for cell in DRIVES:
            table = read_table(folder / f"{label}{cell}.txt")
            plus, minus = DRIVES[cell]
            drive = column(table, f"v({plus})")[0] - column(table, f"v({minus})")[0]
            out = column(table, "v(rfout_p)")[0] - column(table, "v(rfout_n)")[0]
            cells[cell].append({"steer": steer, "sign": sign, "share": current[cell] / total,
                                "gain": out / drive, "current": current[cell]})
    table = read_table(folder / "output.txt")
    impedance = column(table, "v(rfout_p)") - column(table, "v(rfout_n)")
    return cells, (column(table, "frequency"), impedance)


# ------------------------------------------------------------------------------
# Large-signal tone of the I cell
# ------------------------------------------------------------------------------
def run_tone(env, folder):
    """Fundamental output of the I cell against its differential peak drive,
    a 24 GHz tone at the follower bases, at full share (steer 111) and at
    half share (steer 100). One transient a drive level, over a fixed list."""
    vddd = float(env["vddd"])
    extra = [
        f"vip     ip      vbase  dc 0 sin(0 1m {FREQUENCY:g})",
        f"vin     in      vbase  dc 0 sin(0 -1m {FREQUENCY:g})",
        "vqp     qp      vbase  0",
        "vqn     qn      vbase  0",
    ]
    body = block_text(extra, steer_levels(TONE_STEERS[0], 0), vddd)
    control = []
    for steer in TONE_STEERS:
        control += level_alters(steer_levels(steer, 0), vddd)
        for index, drive in enumerate(TONE_DRIVES_V):
            control += [f"alter @vip[sin] = [ 0 {drive / 2:.6g} {FREQUENCY:g} ]",
                        f"alter @vin[sin] = [ 0 {-drive / 2:.6g} {FREQUENCY:g} ]",
                        f"tran {TONE['step']:g} {TONE['stop']:g} 0 {TONE['step']:g}",
                        f"wrdata tone{steer}d{index}.txt v(rfout_p) v(rfout_n)", "destroy all"]
    simulate.run(deck("core tone", env, body, control), folder, "tone")

    start, stop = TONE["window"]
    curves = {}
    for steer in TONE_STEERS:
        outputs = []
        for index in range(len(TONE_DRIVES_V)):
            table = read_table(folder / f"tone{steer}d{index}.txt")
            out = column(table, "v(rfout_p)") - column(table, "v(rfout_n)")
            outputs.append(tone_amplitude(column(table, "time"), out, FREQUENCY, start, stop))
        curves[steer] = (np.array(TONE_DRIVES_V), np.array(outputs))
    return curves


# ==============================================================================
# Compression figures
# ==============================================================================
SOURCE_OHMS = 100.0


def available_dbm(amplitude, source_ohms=SOURCE_OHMS):
    """Available power of a source of this open-circuit peak amplitude."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (8 * source_ohms) / 1e-3)


def open_amplitude(dbm, source_ohms=SOURCE_OHMS):
    return np.sqrt(8 * source_ohms * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of a tone in a window, by least squares on a cosine,
    a sine and an offset."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size == 0 or not np.all(np.isfinite(signal)):
        raise measure.MeasureError("tone: time and signal do not pair up")
    inside = (time >= start) & (time <= stop)
    period = 1 / frequency
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 8 * (stop - start) / period:
        raise measure.MeasureError("tone: window outside the data or fewer than 8 samples a period")
    omega = 2 * math.pi * frequency
    t = time[inside]
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return math.hypot(a, b)


def input_p1db(levels_dbm, output_amplitudes):
    """Input level where the gain has fallen 1 dB below that of the lowest
    level, interpolated between the sweep points."""
    levels = np.asarray(levels_dbm, dtype=float)
    outputs = np.asarray(output_amplitudes, dtype=float)
    if levels.size < 3 or levels.shape != outputs.shape or not np.all(np.isfinite(outputs)) \
            or np.any(outputs <= 0):
        raise measure.MeasureError("p1db: levels and outputs are missing, short or not positive")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("p1db: levels do not rise")
    compression = (20 * np.log10(outputs[0]) - levels[0]) - (20 * np.log10(outputs) - levels)
    if abs(compression[1]) > 0.05:
        raise measure.MeasureError("p1db: the sweep starts inside compression")
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        raise measure.MeasureError(f"p1db: no 1 dB compression up to {levels[-1]:g} dBm")
    k = int(beyond[0])
    fraction = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


# ==============================================================================
# Model card and compile
# ==============================================================================
def card_values(filter_values, groups, terms, vlim, rload, cout, plim=0.0):
    values = dict(filter_values)
    values["fcorner"] = FOLLOW_CORNER
    values |= {f"group{index}": share for index, share in enumerate(groups)}
    values["frequency"] = FREQUENCY
    for cell in ("i", "q"):
        if len(terms[cell]) != len(WEIGHT_TERMS):
            raise FitError(f"model card: cell {cell} has {len(terms[cell])} weight terms, not {len(WEIGHT_TERMS)}")
        for name, term in zip(WEIGHT_TERMS, terms[cell]):
            values[f"{cell}{name}_re"] = term.real
            values[f"{cell}{name}_im"] = term.imag
    values |= {"vlim": vlim, "plim": plim, "rload": rload, "cout": cout}
    return values


def model_card(values):
    lines = [".model shifter phase_shifter"]
    lines += [f"+ {name:<10} = {value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    target = pathlib.Path(folder) / "phase_shifter.osdi"
    if not SOURCE.exists():
        raise simulate.SimulationError(f"{SOURCE} is missing")
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise simulate.SimulationError("openvaf is not installed") from None
    (pathlib.Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise simulate.SimulationError(f"openvaf failed on {SOURCE.name}; see openvaf.log")
    return target


# ==============================================================================
# Model and transistor runs of the 16 states
# ==============================================================================
def model_instances(card, source):
    lines = [source, card]
    for code in codes.CODES:
        state = codes.controls(code)
        lines += [
            f"rsrcp{code:02d}  srcp  inp{code:02d}  50",
            f"rsrcn{code:02d}  srcn  inn{code:02d}  50",
            f"n{code:02d}  inp{code:02d} inn{code:02d} outp{code:02d} outn{code:02d} 0 shifter "
            f"steer={state.steer} sign_i={state.sign_i} sign_q={state.sign_q}",
            f"cloadp{code:02d}  outp{code:02d}  0  50f",
            f"cloadn{code:02d}  outn{code:02d}  0  50f",
        ]
    return "\n".join(lines) + "\n"


def model_deck(title, osdi, body, control):
    return "\n".join([f"* {title}", body, ".control", f"pre_osdi {osdi}", "set wr_vecnames", "set wr_singlescale",
                      *control, ".endc", ".end", ""])


def run_model_states(folder, osdi, card):
    source = "vsrcp srcp 0 dc 0 ac 0.5 0\nvsrcn srcn 0 dc 0 ac 0.5 180"
    vectors = " ".join(f"v(inp{code:02d}) v(inn{code:02d}) v(outp{code:02d}) v(outn{code:02d})"
                       for code in codes.CODES)
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata model_states.txt {vectors}"]
    simulate.run(model_deck("model states", osdi, model_instances(card, source), control), folder, "model_states")
    table = read_table(folder / "model_states.txt")
    phases = []
    for code in codes.CODES:
        pins = column(table, f"v(inp{code:02d})")[0] - column(table, f"v(inn{code:02d})")[0]
        out = column(table, f"v(outp{code:02d})")[0] - column(table, f"v(outn{code:02d})")[0]
        phases.append(measure.phase_deg(out, pins))
    return np.array(phases)


def run_model_compression(folder, osdi, card):
    """Output tone of every state at each source level, by transients of the
    model, one level at a time over a fixed list."""
    source = "vsrcp srcp 0 dc 0 sin(0 0.001 {0:g})\nvsrcn srcn 0 dc 0 sin(0 -0.001 {0:g})".format(FREQUENCY)
    control = []
    for index, level in enumerate(LEVELS_DBM):
        half = float(open_amplitude(level)) / 2
        control += [f"alter @vsrcp[sin] = [ 0 {half:.6g} {FREQUENCY:g} ]",
                    f"alter @vsrcn[sin] = [ 0 {-half:.6g} {FREQUENCY:g} ]",
                    f"tran {TRANSIENT['step']:g} {TRANSIENT['stop']:g} 0 {TRANSIENT['step']:g}"]
        control += [f"let d{code:02d} = v(outp{code:02d}) - v(outn{code:02d})" for code in codes.CODES]
        control += [f"wrdata level{index:02d}.txt " + " ".join(f"d{code:02d}" for code in codes.CODES), "destroy all"]
    simulate.run(model_deck("model compression", osdi, model_instances(card, source), control), folder,
                 "model_compression")
    start, stop = TRANSIENT["window"]
    amplitudes = np.empty((len(LEVELS_DBM), 16))
    for index in range(len(LEVELS_DBM)):
        table = read_table(folder / f"level{index:02d}.txt")
        time = column(table, "time")
        for code in codes.CODES:
            amplitudes[index, code] = tone_amplitude(time, column(table, f"d{code:02d}"), FREQUENCY, start, stop)
    return [input_p1db(LEVELS_DBM, amplitudes[:, code]) for code in codes.CODES]


def worst_p1db(values):
    """The lowest compression point of the states."""
    array = np.asarray(values, dtype=float)
    if array.size != 16 or not np.all(np.isfinite(array)):
        raise measure.MeasureError("p1db: 16 finite compression points wanted")
    return float(np.min(array))


def run_transistor_states(env, folder):
    vddd = float(env["vddd"])
    control = []
    for code in codes.CODES:
        control += simulate.alter_lines(code, TRIM, vddd)
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"wrdata circuit{code:02d}.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)", "destroy all"]
    text = simulate.deck(pathlib.Path(env["header"]), env["netlist"], simulate.bench_text(), control,
                         title="phase shifter circuit states")
    simulate.run(text, folder, "circuit")
    phases = []
    for code in codes.CODES:
        table = read_table(folder / f"circuit{code:02d}.txt")
        pins = column(table, "v(rfin_p)")[0] - column(table, "v(rfin_n)")[0]
        out = column(table, "v(rfout_p)")[0] - column(table, "v(rfout_n)")[0]
        phases.append(measure.phase_deg(out, pins))
    return np.array(phases)


def phase_difference_rms(model_phases, circuit_phases):
    """RMS over the 16 states of the model's phase less the circuit's, each
    taken against its own code 0000."""
    model_phases = np.asarray(model_phases, dtype=float)
    circuit_phases = np.asarray(circuit_phases, dtype=float)
    if model_phases.shape != (16,) or circuit_phases.shape != (16,) or not np.all(np.isfinite(model_phases)) \
            or not np.all(np.isfinite(circuit_phases)):
        raise measure.MeasureError("phase difference: 16 finite phases of each wanted")
    difference = measure.wrap_deg((model_phases - model_phases[0]) - (circuit_phases - circuit_phases[0]))
    return float(math.sqrt(np.mean(difference ** 2)))


# ==============================================================================
# Bench
# ==============================================================================
def fit_blocks(env, folder):
    response = run_filter(env, folder)
    filter_values, filter_residual = fit_filter(response)

    cells, (frequencies, impedance) = run_core(env, folder)
    conductance, capacitance = fit_output(frequencies, impedance)
    rload, cout = output_elements(conductance, capacitance)
    load = 1 / (conductance + 1j * OMEGA * capacitance)
    terms, weight_miss = {}, {}
    for cell, entries in cells.items():
        used = check_signs(cell, entries, SIGN_STEERS)
        terms[cell], weight_miss[cell] = fit_weight([entry["share"] for entry in used],
                                                    [entry["gain"] / load for entry in used])
    groups = group_shares(cells["i"])

    curves = run_tone(env, folder)
    limits = {steer: fit_limit([curve]) for steer, curve in curves.items()}
    vlim, vlim_half = limits[TONE_STEERS[0]][0], limits[TONE_STEERS[1]][0]
    plim = limit_exponent(vlim, vlim_half, terms["i"], groups[2])

    values = card_values(filter_values, groups, terms, vlim, rload, cout, plim)
    return values, {"filter_residual": filter_residual, "vlim": vlim, "plim": plim,
                    "limit_miss": max(miss for _, miss in limits.values()),
                    "vlim_half": vlim_half, "groups": groups, "weight_miss": weight_miss}


def main():
    env = simulate.environment("model")
    folder = pathlib.Path(env["dir"])
    values, facts = fit_blocks(env, folder)
    card = model_card(values)
    (folder / "model_card.spice").write_text(card)
    osdi = compile_model(folder)

    model_phases = run_model_states(folder, osdi, card)
    circuit_phases = run_transistor_states(env, folder)
    p1db = run_model_compression(folder, osdi, card)

    for code in codes.CODES:
        print(f"state{code:02d}_model_phase_deg = {measure.wrap_deg(model_phases[code] - model_phases[0]):.3f}")
        print(f"state{code:02d}_circuit_phase_deg = {measure.wrap_deg(circuit_phases[code] - circuit_phases[0]):.3f}")
        print(f"state{code:02d}_input_p1db_dbm = {p1db[code]:.3f}")
    print(f"filter_fit_residual = {facts['filter_residual']:.5f}")
    for cell, miss in facts["weight_miss"].items():
        print(f"weight_fit_miss_{cell}_pct = {100 * miss:.3f}")
    print(f"input_limit_v = {facts['vlim']:.5f}")
    print(f"limit_share_exponent = {facts['plim']:.4f}")
    print(f"input_limit_half_share_v = {facts['vlim_half']:.5f}")
    print(f"input_limit_miss_db = {facts['limit_miss']:.3f}")
    print(f"phase_difference_rms_deg = {phase_difference_rms(model_phases, circuit_phases):.4f}")
    print(f"input_p1db_dbm = {worst_p1db(p1db):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, measure.MeasureError, FitError, netlist.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
