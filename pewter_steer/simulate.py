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
# The top level with its inputs terminated in the 100 ohm source and no RF
# drive, and 50 fF on each output
TOP_UNDRIVEN = ("rsrcp    rfin_p   0  50", "rsrcn    rfin_n   0  50", TOP,
                "cloadp   rfout_p  0  50f", "cloadn   rfout_n  0  50f")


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


def figures(path, names, error=SimulationError):
    """The named figures that a run printed in its log at path. A missing
    log or figure raises error, so that each bench reports it as its own."""
    path = pathlib.Path(path)
    if not path.exists():
        raise error(f"{path} was not written")
    values = printed(path.read_text())
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{path} prints no {', '.join(missing)}")
    return {name: values[name] for name in names}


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


def _hierarchy(cells):
    return "\n".join(pathlib.Path(path).read_text() for path in [cells, *(ROOT / level for level in LEVELS)])


def transistors(cells):
    return netlist.transistors(_hierarchy(cells), TOP)


def mosfets(cells):
    return netlist.mosfets(_hierarchy(cells), TOP)


def resistors(cells):
    return netlist.resistors(_hierarchy(cells), TOP)


def probe_lines(devices, others=()):
    """Print the collector and emitter voltages and the collector current of
    every npn13G2 after an operating point, and every node of the other
    devices (MOS and resistors)."""
    nodes = {node for device in devices for node in (device.collector, device.emitter)}
    nodes |= {node for device in others for node in device_nodes(device)}
    lines = [f"print v({node})" for node in sorted(nodes - {"0"})]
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


# ------------------------------------------------------------------------------
# Voltages across MOS and rppd
# ------------------------------------------------------------------------------
# One rating covers every terminal pair of a MOS, because the kit states its
# limits as V_GS alone. SG13G2 Process Specification, Rev. 1.2, Section 2
# (Process Control Parameters):
#   Sections 2.1 to 2.3, NMOS, PMOS and iNMOS    V_GS <= 1.65 V at 125 C
#   Sections 2.4 to 2.6, HV-NMOS, HV-PMOS, HV-iNMOS  V_GS <= 3.3 V (maximum) at 27 C
# Section 1 (General Information) gives the oxides as 1.2 V logic and 3.3 V
# supply. The HV-NMOS limit is stated for gate lengths of 0.6 um and more,
# and the short HV switches here see at most VDD.
MOS_RATING_V = {
    "sg13_lv": 1.65,
    "sg13_hv": 3.3,
}


def device_nodes(device):
    if isinstance(device, netlist.Mosfet):
        return (device.drain, device.gate, device.source, device.bulk)
    return (device.first, device.second, device.body)


def rating_v(device):
    family = device.model.rsplit("_", 1)[0]
    if family not in MOS_RATING_V:
        raise measure.MeasureError(f"{device.device}: no rating for {device.model}")
    return MOS_RATING_V[family]


def terminals(devices, volts, names):
    """{terminal: device by sample array} from volts(node), an array over
    the samples, for the named terminals of each device."""
    return {name: np.array([np.atleast_1d(volts(getattr(device, name))) for device in devices]) for name in names}


def node_reader(values):
    """volts(node) over samples, from a list of {v(node): value} or a dict of
    arrays; node 0 reads as zero."""
    def volts(node):
        if isinstance(values, dict):
            if node == "0":
                return np.zeros_like(next(iter(values.values())))
            if f"v({node})" not in values:
                raise measure.MeasureError(f"no voltage of {node}")
            return values[f"v({node})"]
        if node == "0":
            return np.zeros(len(values))
        missing = [index for index, sample in enumerate(values) if f"v({node})" not in sample]
        if missing:
            raise measure.MeasureError(f"no voltage of {node} in sample {missing[0]}")
        return np.array([sample[f"v({node})"] for sample in values])
    return volts


PAIR_LABELS = {"gate-source": "vgs", "gate-drain": "vgd", "drain-source": "vds", "gate-bulk": "vgb"}


def mos_stress(devices, volts):
    """Figures of the terminal-pair voltages of every MOS, the worst device
    for the log, and a table of every device."""
    found = measure.pair_voltages(terminals(devices, volts, ("drain", "gate", "source", "bulk")), measure.MOS_PAIRS)
    ratings = np.array([rating_v(device) for device in devices])
    ratio, index, pair = measure.worst_stress(found, ratings)
    figures = {"mos_stress_ratio_max": ratio}
    for family in MOS_RATING_V:
        members = np.array([device.model.startswith(family) for device in devices])
        if not np.any(members):
            raise measure.MeasureError(f"no {family} device")
        short = family.split("_")[1]
        for label, name in PAIR_LABELS.items():
            figures[f"mos_{short}_{name}_max_v"] = float(np.max(found[label][members]))
    worst = devices[index]
    line = (f"largest MOS stress: {worst.device} ({worst.model}, d {worst.drain}, g {worst.gate}, "
            f"s {worst.source}, b {worst.bulk}) {pair} {found[pair][index]:.4f} V, rating {ratings[index]:g} V")
    rows = [f"{'device':<32} {'model':<13} {'vgs':>7} {'vgd':>7} {'vds':>7} {'vgb':>7} {'rating':>6} {'ratio':>6}"]
    for at, device in enumerate(devices):
        volts_row = " ".join(f"{found[label][at]:7.4f}" for label in PAIR_LABELS)
        rows.append(f"{device.device:<32} {device.model:<13} {volts_row} {ratings[at]:6.2f} "
                    f"{max(found[label][at] for label in PAIR_LABELS) / ratings[at]:6.3f}")
    return figures, line, "\n".join(rows) + "\n"


VMAX_WARNING = re.compile(r"(?m)^OSDI\(debug\) n\.(\S+)\.nr1: WARNING: V\((i[12]),c\) voltage is greater than specified by vmax")


def vmax_warned(log):
    """The rppd instances that the r3_cmc model warned about, by flat name."""
    return sorted({name.lower() for name, _ in VMAX_WARNING.findall(log)})


def resistor_voltages(resistors, warned, volts):
    """Figures of the final operating point across the rppd that the model
    warned about, and the worst one for the log."""
    by_name = {resistor.device: resistor for resistor in resistors}
    unknown = [name for name in warned if name not in by_name]
    if unknown:
        raise measure.MeasureError(f"vmax warning on {unknown[0]}, which is no rppd of the netlist")
    figures = {"rppd_vmax_warned": len(warned)}
    if not warned:
        return figures, "no rppd vmax warnings"
    chosen = [by_name[name] for name in warned]
    found = measure.pair_voltages(terminals(chosen, volts, ("first", "second", "body")), measure.RESISTOR_PAIRS)
    ratio, index, pair = measure.worst_stress(found, np.ones(len(chosen)))
    figures["rppd_warned_voltage_max_v"] = ratio
    worst = chosen[index]
    line = (f"largest voltage across a warned rppd: {worst.device} (ends {worst.first}, {worst.second}, "
            f"body {worst.body}) {pair} {ratio:.4f} V")
    return figures, line
