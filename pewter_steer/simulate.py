# ==============================================================================
# simulate.py   ngspice runs of the whole macro
# ==============================================================================
"""Decks around the top level, run in one folder, with their results read
back. A run that ngspice does not finish cleanly raises SimulationError."""

import os
import pathlib
import re
import subprocess

import numpy as np

from . import codes, measure, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("circuits/phase_shifter.spice",)
FREQUENCY = 24e9
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|could not find")

TOP = ("xdut vdd vddd 0 rfin_p rfin_n rfout_p rfout_n iref pd steer0 steer1 steer2 "
       "sign_i sign_q trim0 trim1 trim2 trim3 trim4 phase_shifter")


class SimulationError(RuntimeError):
    pass


def environment(bench):
    """The model header, cell netlist, run folder and logic supply that
    signoff gives a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vddd")}
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run this through signoff") from None


# Supplies, and IREF from a supply of its own
SUPPLY_LINES = (
    "vdd     vdd     0  {vdd}",
    "vddd    vddd    0  {vddd}",
    "virefs  irefs   0  {vdd}",
    "iiref   irefs   iref  dc 100u",
    "vpd     pd      0  0",
)


def bench_text():
    """Supplies, the 100 ohm source, the 50 fF loads and one DC source for
    each control line."""
    lines = [
        *SUPPLY_LINES,
        "vsrcp   srcp    0  dc 0 ac 0.5 0",
        "vsrcn   srcn    0  dc 0 ac 0.5 180",
        "rsrcp   srcp    rfin_p  50",
        "rsrcn   srcn    rfin_n  50",
        "cloadp  rfout_p 0  50f",
        "cloadn  rfout_n 0  50f",
        TOP,
    ]
    lines += [f"v{line:<7} {line:<7} 0  0" for line in control_lines()]
    return "\n".join(lines) + "\n"


def control_lines():
    return [*codes.controls(0).levels(), *codes.trim_levels(0)]


def alter_lines(code, trim, vddd):
    levels = codes.controls(code).levels() | codes.trim_levels(trim)
    return [f"alter v{name} dc = {vddd * level:g}" for name, level in levels.items()]


def includes(header, cells):
    """The model header, the cells (the core among them) and the top level."""
    return [f'.include "{header}"', f'.include "{cells}"', *(f'.include "{ROOT / level}"' for level in LEVELS)]


def deck(header, cells, body, control, title="phase shifter states"):
    settings = ["set wr_vecnames", "set wr_singlescale"]
    return "\n".join([f"* {title}", *includes(header, cells), body, ".control", *settings, *control,
                      ".endc", ".end", ""])


def pwl(points):
    """A piecewise-linear source of (time in ns, level) points."""
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def run(text, folder, name):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"ngspice failed on {path}: {found[0] if found else f'exit {done.returncode}'}; see {name}.log")
    return log


def printed(log):
    """{name: value} of the lines 'name = number' in a log."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log):
        values[name.lower()] = float(value)
    return values


def read_complex(path):
    """Columns of a wrdata file with vector names, as {name: array}. ngspice
    names a complex vector twice, once over its real and once over its
    imaginary column."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not names or names[0] not in ("frequency", "time"):
        raise SimulationError(f"{path.name}: {data.shape[1]} columns for the names {names}")
    found, index = {names[0]: data[:, 0]}, 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            found[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            found[names[index]] = data[:, index]
            index += 1
    return found


def transistors(cells):
    text = "\n".join(pathlib.Path(path).read_text() for path in [cells, *(ROOT / level for level in LEVELS)])
    return netlist.transistors(text, TOP)


def probe_lines(devices):
    """Print the collector and emitter voltages and the collector current of
    every npn13G2 after an operating point."""
    nodes = sorted({node for device in devices for node in (device.collector, device.emitter)} - {"0"})
    lines = [f"print v({node})" for node in nodes]
    lines += [f"print @{device.device}[ic]" for device in devices]
    return lines


def vce_of(values, devices):
    """The largest collector-emitter voltage of a conducting npn13G2."""
    def volts(node):
        return 0.0 if node == "0" else values[f"v({node})"]

    collector = [volts(device.collector) for device in devices]
    emitter = [volts(device.emitter) for device in devices]
    current = [values[f"@{device.device}[ic]"] for device in devices]
    return measure.vce_max(collector, emitter, current)
