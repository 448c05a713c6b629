# ==============================================================================
# model.py   model bench: block fits, OpenVAF model, agreement
# ==============================================================================
"""Command bench. Simulates the filter and the core as blocks at the run's
own corner, fits the Verilog-A model to them, compiles it, and compares its
16 states with the whole transistor circuit. Trim code 0 is used for both."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import codes, measure, netlist, simulate

ROOT = simulate.ROOT
SOURCE = ROOT / "model" / "phase_shifter.va"
FREQUENCY = simulate.FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
TRIM = 0

FILTER_SWEEP = (12e9, 36e9, 25)
OUTPUT_SWEEP = (2e9, 40e9, 20)
SHARE_STEERS = (0b111, 0b110, 0b100, 0b001, 0b000)
DRIVE_SPAN_V = 0.6
DRIVE_STEPS = 61
LEVELS_DBM = np.arange(-30.0, 20.5, 1.0)
TRANSIENT = {"step": 0.5e-12, "stop": 1.5e-9, "window": (1.0e-9, 1.5e-9)}


class FitError(ValueError):
    pass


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


def column(table, name, path="table"):
    if name not in table:
        raise simulate.SimulationError(f"{path}: no column {name}")
    return table[name]


# ==============================================================================
# Block decks
# ==============================================================================
CORE = ("xcore vdd 0 ip in qp qn rfout_p rfout_n nfol ndac "
        "steer_i0 steer_i1 steer_i2 steer_q0 steer_q1 steer_q2 sip sin sqp sqn "
        "trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 core")
BIAS = "xbias vdd vddd 0 iref pd sign_ip sign_in sign_qp sign_qn ndac nfol vbase sip sin sqp sqn bias"
WIRES = "xwires {pins} ip in qp qn rfout_p rfout_n vbase ndac nfol sip sin sqp sqn 0 wires"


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


def steer_levels(steer, sign_i, sign_q):
    code = next(code for code in codes.CODES
                if codes.controls(code) == codes.Controls(steer, sign_i, sign_q))
    return block_levels(code)


def level_alters(levels, vddd):
    return [f"alter v{name} dc = {vddd * level:g}" for name, level in levels.items()]


def block_text(extra, levels, vddd, pins="0 0"):
    """Supplies, bias, core, wire loads and output loads, with control lines
    as DC sources. Without the filter the input pins of the wire loads are
    grounded, because a node held by capacitors alone has no DC solution."""
    lines = [
        "vdd     vdd     0  {vdd}",
        "vddd    vddd    0  {vddd}",
        "virefs  irefs   0  {vdd}",
        "iiref   irefs   iref  dc 100u",
        "vpd     pd      0  0",
        "cloadp  rfout_p 0  50f",
        "cloadn  rfout_n 0  50f",
        BIAS, CORE, WIRES.format(pins=pins), *extra,
    ]
    lines += [f"v{name:<8} {name:<8} 0  {vddd * level:g}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


def deck(title, env, body, control):
    includes = [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', f'.include "{ROOT / "circuits/core.spice"}"']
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
    both cells carry half the tail. Returns the response and the follower
    base levels for the core runs."""
    vddd = float(env["vddd"])
    extra = [
        "vsrcp   srcp    0  dc 0 ac 0.5 0",
        "vsrcn   srcn    0  dc 0 ac 0.5 180",
        "rsrcp   srcp    rfin_p  50",
        "rsrcn   srcn    rfin_n  50",
        "xqaf    rfin_p rfin_n ip in qp qn vbase 0 qaf",
    ]
    body = block_text(extra, block_levels(2), vddd, "rfin_p rfin_n")
    control = ["op", "echo begin bases", "print v(ip) v(in) v(qp) v(qn)", "echo end bases",
               sweep(FILTER_SWEEP),
               "wrdata filter.txt v(rfin_p) v(rfin_n) v(ip) v(in) v(qp) v(qn)"]
    log = simulate.run(deck("filter block", env, body, control), folder, "filter")
    bases = section(log, "bases")
    table = read_table(folder / "filter.txt")
    response = {
        "frequency": column(table, "frequency"),
        "pins": column(table, "v(rfin_p)") - column(table, "v(rfin_n)"),
        "i": column(table, "v(ip)") - column(table, "v(in)"),
        "q": column(table, "v(qp)") - column(table, "v(qn)"),
    }
    return response, {node: bases[f"v({node})"] for node in ("ip", "in", "qp", "qn")}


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


def drive_lines(bases):
    return [f"v{node:<7} {node:<7} 0  dc {bases[node]:.6f} ac 0" for node in ("ip", "in", "qp", "qn")]


def drive_alters(cell, magnitude):
    plus, minus = DRIVES[cell]
    return [f"alter v{plus} acmag = {magnitude:g}", f"alter v{minus} acmag = {magnitude:g}",
            f"alter v{minus} acphase = 180"]


def cell_currents(env, text):
    """Names of the quad devices of each cell, whose collectors sit on the
    outputs and carry that cell's tail."""
    devices = netlist.transistors(text, CORE)
    found = {"i": [], "q": []}
    for device in devices:
        for cell in found:
            if f".xcore.xv{cell}." in device.device and device.collector in ("rfout_p", "rfout_n"):
                found[cell].append(device.device)
    if not found["i"] or not found["q"] or len(found["i"]) != len(found["q"]):
        raise simulate.SimulationError(f"quad devices of the two cells not found: {found}")
    return found


def run_core(env, folder, bases):
    """Each cell's complex gain at 24 GHz from its follower bases to the
    output, at every share the code table makes, with both signs. Then the
    differential output impedance at code 0010."""
    vddd = float(env["vddd"])
    text = "\n".join(pathlib.Path(path).read_text() for path in (env["netlist"], ROOT / "circuits/core.spice"))
    quads = cell_currents(env, text)
    extra = [*drive_lines(bases), "iprobe  rfout_n rfout_p dc 0 ac 0"]
    body = block_text(extra, block_levels(0), vddd)

    control, labels = [], []
    for steer in SHARE_STEERS:
        for sign in (0, 1):
            label = f"core{steer}s{sign}"
            labels.append((label, steer, sign))
            control += level_alters(steer_levels_any(steer, sign), vddd)
            control += ["op", f"echo begin {label}"]
            control += [f"print @{device}[ic]" for cell in quads for device in quads[cell]]
            control += [f"echo end {label}"]
            for cell in DRIVES:
                other = "q" if cell == "i" else "i"
                control += drive_alters(other, 0) + drive_alters(cell, 0.5)
                control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                            f"wrdata {label}{cell}.txt v(rfout_p) v(rfout_n) v(ip) v(in) v(qp) v(qn)",
                            "destroy all"]
    control += drive_alters("i", 0) + drive_alters("q", 0) + level_alters(block_levels(2), vddd)
    control += ["alter iprobe acmag = 1", sweep(OUTPUT_SWEEP), "wrdata output.txt v(rfout_p) v(rfout_n)"]
    log = simulate.run(deck("core block", env, body, control), folder, "core")

    cells = {"i": [], "q": []}
    for label, steer, sign in labels:
        currents = section(log, label)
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


def steer_levels_any(steer, sign):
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


# ------------------------------------------------------------------------------
# Large-signal transfer of the full cell
# ------------------------------------------------------------------------------
def run_transfer(env, folder, bases):
    """DC output against a differential DC input of the I cell at full share."""
    vddd = float(env["vddd"])
    middle = 0.5 * (bases["ip"] + bases["in"])
    extra = [
        "vdrive  drive   0  0",
        f"bip     ip      0  v = {middle:.6f} + 0.5*v(drive)",
        f"bin     in      0  v = {middle:.6f} - 0.5*v(drive)",
        f"vqp     qp      0  {bases['qp']:.6f}",
        f"vqn     qn      0  {bases['qn']:.6f}",
    ]
    body = block_text(extra, block_levels(0), vddd)
    step = 2 * DRIVE_SPAN_V / (DRIVE_STEPS - 1)
    control = [f"dc vdrive {-DRIVE_SPAN_V:g} {DRIVE_SPAN_V:g} {step:g}", "wrdata transfer.txt v(rfout_p) v(rfout_n)"]
    simulate.run(deck("core transfer", env, body, control), folder, "transfer")
    table = read_table(folder / "transfer.txt")
    return column(table, "v-sweep"), column(table, "v(rfout_p)") - column(table, "v(rfout_n)")


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vddd")}
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run this through signoff") from None


if __name__ == "__main__":
    env = environment()
    folder = pathlib.Path(env["dir"])
    response, bases = run_filter(env, folder)
    print(bases)
    at = int(np.argmin(abs(response["frequency"] - FREQUENCY)))
    print("i/q", np.degrees(np.angle(response["q"][at] / response["i"][at])), abs(response["q"][at] / response["i"][at]))
    cells, output = run_core(env, folder, bases)
    for cell in cells:
        for entry in cells[cell]:
            print(cell, entry["steer"], entry["sign"], f"{entry['share']:.4f}", f"{abs(entry['gain']):.4f}",
                  f"{np.degrees(np.angle(entry['gain'])):.2f}", f"{entry['current']*1e3:.3f}")
    print(output[0][::4], output[1][::4])
    drive, out = run_transfer(env, folder, bases)
    print(drive[::6], out[::6])
