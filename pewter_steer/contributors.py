# ==============================================================================
# contributors.py   mismatch of one device group at a time
# ==============================================================================
"""The states bench on one mismatch sample, with mismatch left in the devices
of some groups only. The sample is chosen by its seed, which signoff gives as
sample K's seed K.

A kit device with mm_ok=0 draws no random numbers, so every device after it
would take other draws and the die would change. Each device without mismatch
is therefore followed by a twin with its model and parameters, all terminals
on ground, that takes the same draws. An rppd with mm_ok=0 still sits one
standard deviation off, because the kit draws its nsmm factors with a mean of
1, so such a resistor becomes the kit's nominal rppd (from its library without
mismatch) and its twin takes the draws.

    python3 -m pewter_steer.contributors groups CELLS
    python3 -m pewter_steer.contributors states --group GROUPS --seed K
    python3 -m pewter_steer.contributors table RUNS --corner C --out FILE"""

import argparse
import dataclasses
import os
import pathlib
import re
import sys
import textwrap

from . import header, measure, netlist, simulate, states, trim

# Kit devices that carry mismatch, with their terminals
KIT_DEVICES = {
    "npn13g2":      ("c", "b", "e", "s"),
    "rppd":         ("1", "2", "b"),
    "cap_cmim":     ("1", "2"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}

# Subcircuits without mismatch that the cells use but do not define
PLAIN_MODELS = ("cparasitic", "inductor")

GROUPS = ("filter_resistors", "filter_capacitors", "followers", "sinks", "lower_pairs", "degeneration",
          "trim", "quads", "dac", "loads", "collector_feed", "bias", "logic")

NOMINAL_RPPD = netlist.NOMINAL_RESISTOR
TWIN = "_twin"
MISMATCH_LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
FIGURES = ("trim_code", "state04_phase_error_deg", "rms_phase_error_deg")


class ContributorError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Cells netlist
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Device:
    line: int         # index into Cells.lines
    cell: str
    name: str
    nodes: tuple      # lower case, for the groups
    model: str
    written: tuple    # nodes as written
    params: tuple     # the words after the model, as written


@dataclasses.dataclass
class Cells:
    lines: list       # logical lines, continuations joined
    ports: dict       # cell: ports
    devices: list     # kit devices with mismatch


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].lstrip()[:1] in ("*", ""):
                raise ContributorError(f"continuation without a line to continue: {raw}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _words(line):
    return re.sub(r"\s*=\s*", "=", re.sub(r"\s;.*", "", line)).split()


def read_cells(text):
    """The cells netlist with every kit device found. A line that is not a
    comment, a subcircuit's bounds or parameters, an R, C or L element or an
    instance fails, as does an instance of an unknown subcircuit."""
    lines = _logical_lines(text)
    defined = {words[1].lower() for words in map(_words, lines) if len(words) > 1 and words[0].lower() == ".subckt"}
    ports, devices, cell = {}, [], None
    for index, line in enumerate(lines):
        words = _words(line)
        where = f"line {index + 1}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if cell is not None:
                raise ContributorError(f"{where}: .subckt inside {cell}")
            if len(words) < 2:
                raise ContributorError(f"{where}: .subckt without a name")
            cell = words[1].lower()
            if cell in ports:
                raise ContributorError(f"{where}: a second .subckt {cell}")
            ports[cell] = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
        elif first == ".ends":
            if cell is None:
                raise ContributorError(f"{where}: .ends outside any subcircuit")
            cell = None
        elif first == ".param" and cell is not None:
            continue
        elif cell is None:
            raise ContributorError(f"{where}: unparsed line outside any subcircuit: {line.strip()}")
        elif first[0] in "rcl" and len(words) >= 4:
            continue
        elif first[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if len(nodes) < 2:
                raise ContributorError(f"{where}: instance without nodes or a model: {line.strip()}")
            model = nodes[-1].lower()
            if model in KIT_DEVICES:
                if len(nodes) - 1 != len(KIT_DEVICES[model]):
                    raise ContributorError(f"{where}: {model} with {len(nodes) - 1} nodes, not {len(KIT_DEVICES[model])}")
                at = max(at for at, word in enumerate(words) if "=" not in word and word.lower() != "params:")
                devices.append(Device(index, cell, words[0], tuple(node.lower() for node in nodes[:-1]), model,
                                      tuple(nodes[:-1]), tuple(words[at + 1:])))
            elif model not in defined and model not in PLAIN_MODELS:
                raise ContributorError(f"{where}: {words[0]} is an instance of {model}, which is neither a kit "
                                       "device nor a subcircuit of the netlist")
        else:
            raise ContributorError(f"{where}: unparsed line: {line.strip()}")
    if cell is not None:
        raise ContributorError(f"{cell} has no .ends")
    return Cells(lines, ports, devices)


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
EMITTERS = re.compile(r"e[pn]")
TAILS = re.compile(r"tail(_[iq])?")
TRIM_NETS = re.compile(r"t[pn]\w+")
MAGIC_NETS = re.compile(r"net_\w+")
OUTPUTS = re.compile(r"out[pn]")
STEERING = re.compile(r"steerb?\d")
CORE_CELLS = ("core", "gilbert_vga", "dac")


def stem(net):
    """A core net without the prefix of the cell that the extraction
    flattened into it (xvi_fp is fp)."""
    return re.sub(r"^(xv[iq]|xdac)_", "", net)


def _ends(device):
    return tuple(stem(node) for node in device.nodes[:2])


def _between(device, one, other):
    first, second = _ends(device)
    return bool(one.fullmatch(first) and other.fullmatch(second) or one.fullmatch(second) and other.fullmatch(first))


def _pattern(*names):
    return re.compile("|".join(names))


def _trim_nets(devices):
    """Nets at the switch end of the trim resistors. Magic names some of them
    itself (net_n61_5_195_785), so these are found from the resistors."""
    found = set()
    for device in devices:
        if device.model != "rppd":
            continue
        first, second = _ends(device)
        for here, there in ((first, second), (second, first)):
            if EMITTERS.fullmatch(here) and (TRIM_NETS.fullmatch(there) or MAGIC_NETS.fullmatch(there)):
                found.add(there)
    return found


def _core_groups(device, trim_nets):
    nets = [stem(node) for node in device.nodes]
    model = device.model
    matches = []
    if model == "npn13g2":
        emitter = nets[2]
        matches += [group for group, names in (("followers", ("fp", "fn")), ("lower_pairs", ("ep", "en")),
                                                ("quads", ("xp", "xn"))) if emitter in names]
    if model == "rppd":
        if _between(device, EMITTERS, TAILS):
            matches.append("degeneration")
        if any(EMITTERS.fullmatch(one) and other in trim_nets for one, other in (nets[:2], nets[1::-1])):
            matches.append("trim")
        if _between(device, _pattern("vdd"), OUTPUTS):
            matches.append("loads")
        if _between(device, _pattern("vdd"), _pattern("vcf")):
            matches.append("collector_feed")
    if model == "cap_cmim" and _between(device, _pattern("vcf"), _pattern("vss")):
        matches.append("collector_feed")
    if model == "sg13_lv_nmos":
        if nets[0] in trim_nets and nets[2] in trim_nets:
            matches.append("trim")
        if nets[0] == nets[2] and EMITTERS.fullmatch(nets[0]):
            matches.append("trim")
        if STEERING.fullmatch(nets[1]):
            matches.append("dac")
    if model == "sg13_hv_nmos":
        if nets[1] == "ndac":
            matches.append("dac")
        if nets[1] == "nfol" and {nets[0], nets[2]} in ({"fp", "vss"}, {"fn", "vss"}):
            matches.append("sinks")
    return matches


def _cell_groups(device):
    if device.cell == "qaf":
        return {"rppd": ["filter_resistors"], "cap_cmim": ["filter_capacitors"]}.get(device.model, [])
    if device.cell in ("bias", "sign_shifter"):
        return ["bias"]
    if re.fullmatch(r"sg13g2_\w+", device.cell):
        return ["logic"]
    raise ContributorError(f"{device.name} ({device.model}) is in {device.cell}, which has no group")


def classify(cells):
    """{device: group} for every kit device. A device that no group or more
    than one group takes fails."""
    trim_nets = {cell: _trim_nets([device for device in cells.devices if device.cell == cell]) for cell in CORE_CELLS}
    found = {}
    for device in cells.devices:
        matches = _core_groups(device, trim_nets[device.cell]) if device.cell in CORE_CELLS else _cell_groups(device)
        if len(matches) != 1:
            taken = f"the groups {', '.join(matches)}" if matches else "no group"
            raise ContributorError(f"{device.cell}: {device.name} ({device.model} on {' '.join(device.nodes)}) "
                                   f"falls in {taken}")
        found[device] = matches[0]
    return found


def chosen_groups(words):
    """The groups that keep mismatch: all, none, or names joined with +."""
    if words == "all":
        return set(GROUPS)
    if words == "none":
        return set()
    names = words.split("+")
    unknown = [name for name in names if name not in GROUPS]
    if unknown or not names:
        raise ContributorError(f"no group {', '.join(unknown) or repr(words)}; the groups are all, none, "
                               f"or some of {', '.join(GROUPS)} joined with +")
    return set(names)


# ------------------------------------------------------------------------------
# Rewriting
# ------------------------------------------------------------------------------
def _ground(cells, cell):
    return next((port for port in cells.ports[cell] if port.lower() == "vss"), "0")


def _without_mm_ok(params):
    return [word for word in params if not word.lower().startswith("mm_ok=")]


def nominal_rppd(models):
    """The kit's rppd without mismatch, renamed, from resistors_mod.lib in
    the folder of the corner libraries."""
    path = pathlib.Path(models) / "resistors_mod.lib"
    if not path.exists():
        raise ContributorError(f"{path} is not there, so the rppd has no nominal model")
    block = re.search(r"(?ims)^\.subckt\s+rppd\s.*?^\.ends\s+rppd\b", path.read_text())
    if not block or "gauss" in block[0]:
        raise ContributorError(f"{path} holds no rppd subcircuit without mismatch")
    body = re.sub(r"(?i)^\.subckt\s+rppd\b", f".subckt {NOMINAL_RPPD}", block[0])
    return re.sub(r"(?i)\.ends\s+rppd\b", f".ends {NOMINAL_RPPD}", body)


def rewrite(cells, groups, chosen, models=None, kit_rppd=False):
    """The cells netlist with mismatch only in the chosen groups. With
    kit_rppd, an rppd without mismatch keeps the kit's model at mm_ok=0."""
    lines = list(cells.lines)
    taken = {word.lower() for line in lines for word in _words(line)[:1]}
    after = {}
    nominal = False
    for device in cells.devices:
        if groups[device] in chosen:
            continue
        twin = device.name + TWIN
        if twin.lower() in taken:
            raise ContributorError(f"{device.cell}: the twin name {twin} is taken")
        ground = [_ground(cells, device.cell)] * len(device.nodes)
        params = _without_mm_ok(device.params)
        if device.model == "rppd" and not kit_rppd:
            lines[device.line] = " ".join([device.name, *device.written, NOMINAL_RPPD, *params])
            nominal = True
        else:
            lines[device.line] = " ".join([device.name, *device.written, device.model, *params, "mm_ok=0"])
        after[device.line] = " ".join([twin, *ground, device.model, *params, "mm_ok=1"])
    text = []
    for index, line in enumerate(lines):
        text.append(line)
        if index in after:
            text.append(after[index])
    if nominal:
        if models is None:
            raise ContributorError("an rppd loses its mismatch, but the kit's model folder is not known")
        text += ["", "* The kit's rppd without mismatch, for the resistors of the other groups", nominal_rppd(models)]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------
LIBRARY_LINE = re.compile(r"(?i)^(\.lib\s+(\S*)corner(\w+)\.lib\s+)(\w+?)(_mismatch)?\s*$")


def models_folder(text):
    for line in text.splitlines():
        match = LIBRARY_LINE.match(line)
        if match and match[3] == "RES":
            return pathlib.Path(match[2])
    raise ContributorError("the header has no cornerRES.lib line")


def sample_header(text, seed):
    """The header of sample seed: the corner libraries of the MOS, resistors,
    capacitors and HBT in their mismatch sections, and the seed set."""
    lines, libraries, seeds = [], set(), 0
    for line in text.splitlines():
        match = LIBRARY_LINE.match(line)
        if match and match[3] in MISMATCH_LIBRARIES:
            line = f"{match[1]}{match[4]}_mismatch"
            libraries.add(match[3])
        elif re.match(r"(?i)\.options?\s", line) and re.search(r"(?i)\bseed\s*=", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={seed}", line)
            seeds += 1
        lines.append(line)
    missing = [name for name in MISMATCH_LIBRARIES if name not in libraries]
    if missing or seeds != 1:
        raise ContributorError(f"the header lacks corner{', corner'.join(missing)}.lib lines" if missing
                               else f"the header sets the seed {seeds} times, not once")
    if lines and lines[0].startswith("*"):
        lines[0] += f" sample {seed}"
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run_states(words, seed, kit_rppd=False):
    env = simulate.environment("states")
    folder = pathlib.Path(env["dir"])
    plain = pathlib.Path(env["header"]).read_text()
    if seed == "none":
        if words != "all":
            raise ContributorError("a run without mismatch takes --group all")
        text = plain
    else:
        if not re.fullmatch(r"[1-9]\d*", seed):
            raise ContributorError(f"--seed takes a sample's seed or none, not {seed!r}")
        text = sample_header(plain, int(seed))
    chosen = chosen_groups(words)
    cells = read_cells(pathlib.Path(env["netlist"]).read_text())
    groups = classify(cells)

    header_path, cells_path = folder / "contributors_header.spice", folder / "contributors_cells.spice"
    header_path.write_text(text)
    cells_path.write_text(rewrite(cells, groups, chosen, models_folder(plain), kit_rppd))
    rows = [f"{'device':<24} {'cell':<16} {'model':<14} {'group':<18} mismatch"]
    rows += [f"{device.name:<24} {device.cell:<16} {device.model:<14} {group:<18} {'yes' if group in chosen else 'no'}"
             for device, group in groups.items()]
    (folder / "groups.txt").write_text("\n".join(rows) + "\n")
    kept = sum(group in chosen for group in groups.values())
    print(f"mismatch in {words} at seed {seed}: {kept} of {len(groups)} kit devices"
          + ", the others' rppd at the kit's mm_ok=0" * kit_rppd)

    os.environ["SIGNOFF_HEADER"] = str(header_path)
    os.environ["SIGNOFF_NETLIST"] = str(cells_path)
    states.main()


def count_groups(path):
    groups = classify(read_cells(pathlib.Path(path).read_text()))
    for name in GROUPS:
        members = [device for device, group in groups.items() if group == name]
        cells = {}
        for device in members:
            cells[device.cell] = cells.get(device.cell, 0) + 1
        print(f"{name:<18} {len(members):4d}  " + ", ".join(f"{count} in {cell}" for cell, count in cells.items()))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
RUN_NAME = re.compile(r"seed(\d+)_(\w+)")
EXTRA_RUNS = ("nominal", "kit_rppd")
DESCRIPTIONS = {
    "filter_resistors":  "rppd of the quadrature filter",
    "filter_capacitors": "cap_cmim of the quadrature filter",
    "followers":         "npn13G2 with the emitter on fp or fn",
    "sinks":             "sg13_hv_nmos from fp or fn to vss, gate on nfol",
    "lower_pairs":       "npn13G2 with the emitter on ep or en",
    "degeneration":      "rppd from ep or en to the tail",
    "trim":              "rppd from ep or en to a trim branch, the branch switches and the emitter capacitors",
    "quads":             "npn13G2 with the emitter on xp or xn",
    "dac":               "sg13_hv_nmos units on ndac, and the steering switches",
    "loads":             "rppd from vdd to outp or outn",
    "collector_feed":    "rppd from vdd to vcf, and the cap_cmim on vcf",
    "bias":              "every device of the bias block and its sign shifters",
    "logic":             "MOS of the kit's logic cells",
}
TITLES = {
    "trim_code":               "Trim code",
    "state04_phase_error_deg": "Phase error of state 0100",
    "rms_phase_error_deg":     "RMS phase error",
}
PHRASES = {
    "trim_code":               "trim code",
    "state04_phase_error_deg": "phase error of state 0100 (90 deg) in degrees",
    "rms_phase_error_deg":     "RMS phase error of the 16 states in degrees",
}
FORMATS = {"trim_code": "{:.0f}", "state04_phase_error_deg": "{:.2f}", "rms_phase_error_deg": "{:.2f}"}


def read_run(folder, corner):
    path = pathlib.Path(folder) / "spec" / "states_block" / corner / "command.log"
    return simulate.figures(path, FIGURES, ContributorError)


def read_runs(root, corner):
    """The run without mismatch, {seed: {group: figures}} of the samples, and
    the run with the kit's rppd offset if there is one, from folders named
    nominal, seedK_GROUP and kit_rppd."""
    root = pathlib.Path(root)
    samples = {}
    for folder in sorted(path for path in root.iterdir() if path.is_dir() and path.name not in EXTRA_RUNS):
        match = RUN_NAME.fullmatch(folder.name)
        if not match or match[2] not in (*GROUPS, "all", "none"):
            raise ContributorError(f"{folder} is no run of the form seedK_GROUP")
        samples.setdefault(int(match[1]), {})[match[2]] = read_run(folder, corner)
    if not samples:
        raise ContributorError(f"{root} holds no sample runs")
    lacking = [seed for seed, runs in samples.items() if "all" not in runs]
    if lacking:
        raise ContributorError(f"sample {lacking[0]} has no run with every group")
    kit = read_run(root / "kit_rppd", corner) if (root / "kit_rppd").is_dir() else None
    return read_run(root / "nominal", corner), samples, kit


def check_none(nominal, samples):
    """Each run with no group mismatched must give the figures of the run
    without mismatch."""
    for seed, runs in samples.items():
        if "none" in runs and runs["none"] != nominal:
            raise ContributorError(f"sample {seed} with no group mismatched gives {runs['none']}, "
                                   f"not the figures of the run without mismatch, {nominal}")


def commit_of(root, name="commit"):
    path = pathlib.Path(root) / name
    if not path.exists():
        raise ContributorError(f"{path} was not written, so the runs name no commit")
    name = path.read_text().strip()
    return f"{name[:-6]} with changes that were not committed" if name.endswith("-dirty") else name


def cpu_minutes(root):
    """User and system time of every run, from the time files that make
    contributors writes beside the run folders."""
    total = 0.0
    for path in sorted(pathlib.Path(root).glob("*.cpu")):
        lines = path.read_text().strip().splitlines()
        words = lines[-1].split() if lines else []
        if len(words) != 2 or not all(re.fullmatch(r"\d+(\.\d+)?", word) for word in words):
            raise ContributorError(f"{path} holds no user and system time")
        total += float(words[0]) + float(words[1])
    return total / 60


def _value(value, name):
    return "not run" if value is None else FORMATS[name].format(value)


def _list_table(header_row, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_row, *rows]:
        lines += [f"   {'*' if at == 0 else ' '} - {word}" for at, word in enumerate(row)]
    return "\n".join(lines)


def _heading(text, mark):
    return [text, mark * len(text), ""]


def _rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


def ranking(nominal, samples, groups):
    """(group, trim shift, shift of state 0100, change of the RMS phase
    error), each an RMS value over the samples, largest change first."""
    rows = []
    for group in groups:
        runs = [samples[seed][group] for seed in samples if group in samples[seed]]
        shifts = {name: [run[name] - nominal[name] for run in runs] for name in FIGURES}
        rows.append((group, _rms(shifts["trim_code"]), _rms(shifts["state04_phase_error_deg"]),
                     _rms(shifts["rms_phase_error_deg"])))
    return sorted(rows, key=lambda row: -row[3])


def _paragraph(text):
    return [textwrap.fill(text, 78), ""]


def _groups_named(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table_text(nominal, samples, corner, commit, cpu, kit=None, kit_commit=None):
    kit_commit = kit_commit or commit
    seeds = sorted(samples, key=lambda seed: -samples[seed]["all"]["rms_phase_error_deg"])
    groups = [name for name in GROUPS if any(name in samples[seed] for seed in seeds)]
    checked = [seed for seed in seeds if "none" in samples[seed]]
    runs = 1 + sum(map(len, samples.values())) + (kit is not None)
    rule = ".. " + "=" * 78
    text = [rule, ".. contributors.rst   mismatch share of each device group", rule,
            ".. Generated by python3 -m pewter_steer.contributors table from the runs of make",
            ".. contributors. Edit the generator, not this file.", ""]
    text += _heading("Mismatch contributors", "=")
    text += _paragraph(
        "The RMS phase error after trim over the mismatch samples is the figure of the macro with the least "
        "margin. Single samples are simulated again here by the states bench with mismatch left in one group "
        "of devices and removed from all others, so that the share of each group can be seen and the largest "
        "can be given area. The figures come from the extracted core, with the filter, bias block and logic "
        "as schematics.")

    text += _heading("1. Method", "-")
    text += _paragraph(
        "Sample K is the sample of seed K, as signoff numbers the samples of a row. The bench takes the "
        f"header of the {corner} corner, moves its MOS, resistor, capacitor and HBT libraries to their "
        "mismatch sections and sets the seed, for the trim search at typical as well as for the states. "
        "With every group mismatched the cells are left as signoff wrote them, so that run is the sample "
        "itself.")
    text += _paragraph(
        "A kit device with mm_ok=0 draws no random numbers, and every later device would then take other "
        "draws. Each device without mismatch is therefore followed by a copy with all terminals on ground "
        "that takes its draws, so the mismatched devices keep those of the sample. An rppd with mm_ok=0 "
        "still sits one standard deviation off, because the kit draws its mismatch factors with a mean of "
        "one, so each rppd without mismatch takes the rppd model of the kit's libraries without mismatch.")
    verified = (f" With no group mismatched, sample {', '.join(map(str, checked))} gives exactly the figures "
                "of the run without mismatch." if checked else "")
    other = f", and the run of section {4 + len(FIGURES)} on commit {kit_commit}" if kit and kit_commit != commit else ""
    text += _paragraph(
        f"The runs were made outside CI by make contributors at the {corner} corner for samples "
        f"{_groups_named([str(seed) for seed in seeds])}, on commit {commit}{other}: {runs} runs in "
        f"{cpu:.1f} CPU-minutes." + verified)

    text += _heading("2. Groups", "-")
    text += _paragraph(
        "Every kit device falls in exactly one group, found from its model and nets. Core nets are named "
        "without the prefix of their cell (fp for xvi_fp and xvq_fp).")
    text += [_list_table(["Group", "Devices"], [[name, DESCRIPTIONS[name]] for name in GROUPS]), ""]

    for number, name in enumerate(FIGURES, start=3):
        text += _heading(f"{number}. {TITLES[name]}", "-")
        text += _paragraph(f"The table gives the {PHRASES[name]} of each sample with mismatch in the group of "
                           "the row alone.")
        rows = [["every group", *(_value(samples[seed]["all"][name], name) for seed in seeds)]]
        rows += [[group, *(_value(samples[seed].get(group, {}).get(name), name) for seed in seeds)]
                 for group in groups]
        rows.append(["no mismatch", *(_value(nominal[name], name) for seed in seeds)])
        complete = all(group in samples[seed] for seed in seeds for group in groups)
        if name != "rms_phase_error_deg" and complete:
            rows.append(["sum of the group shifts", *(
                _value(nominal[name] + sum(samples[seed][group][name] - nominal[name] for group in groups), name)
                for seed in seeds)])
        text += [_list_table(["Mismatch in", *(f"Sample {seed}" for seed in seeds)], rows), ""]
        if name != "rms_phase_error_deg" and complete:
            text += _paragraph("The last row adds the shift of each group from the run without mismatch to "
                               "that run's figure, for comparison with the sample's own in the first row.")

    text += _heading(f"{3 + len(FIGURES)}. Groups ranked", "-")
    text += _paragraph(
        "The groups are ranked by the change of the RMS phase error from the run without mismatch, taken as "
        "an RMS value over the samples. The shifts of the trim code and of state 0100 are RMS values over "
        "the same samples.")
    ranked = ranking(nominal, samples, groups)
    rows = [[group, f"{trim_shift:.1f}", f"{state_shift:.2f}", f"{change:.2f}"]
            for group, trim_shift, state_shift, change in ranked]
    text += [_list_table(["Group", "Trim shift (codes)", "State 0100 shift (deg)", "RMS error change (deg)"],
                         rows), ""]
    largest = [row[0] for row in ranked if row[3] >= 0.25 * ranked[0][3]]
    most_trim = max(row[1] for row in ranked)
    trimming = [row[0] for row in sorted(ranked, key=lambda row: -row[1]) if most_trim > 0 and row[1] >= 0.25 * most_trim]
    summary = f"The RMS phase error is moved most by {_groups_named(largest)}"
    summary += f", and the trim code by {_groups_named(trimming)}." if trimming else ", and no group moves the trim code."
    if any(row[0] not in largest and row[0] not in trimming for row in ranked):
        summary += (" Every other group changes the RMS phase error by less than a quarter of the largest change "
                    "and shifts the trim code by less than a quarter of the largest shift.")
    text += _paragraph(summary)

    if kit is not None:
        text += _heading(f"{4 + len(FIGURES)}. Offset of the kit's rppd", "-")
        text += _paragraph(
            "In every mismatch sample each rppd sits on average one standard deviation off its nominal value, "
            "because the kit's mismatch factors have a mean of one. A run with no group mismatched and every "
            "rppd at the kit's mm_ok=0 holds this offset alone, without any random draw. "
            f"It trims at code {_value(kit['trim_code'], 'trim_code')} with "
            f"{_value(kit['state04_phase_error_deg'], 'state04_phase_error_deg')} deg in state 0100 and "
            f"{_value(kit['rms_phase_error_deg'], 'rms_phase_error_deg')} deg of RMS phase error, against "
            f"{_value(nominal['trim_code'], 'trim_code')}, "
            f"{_value(nominal['state04_phase_error_deg'], 'state04_phase_error_deg')} deg and "
            f"{_value(nominal['rms_phase_error_deg'], 'rms_phase_error_deg')} deg without mismatch. Part of the "
            "share of the resistor groups in the tables above comes from this offset of the kit's model and "
            "not from random mismatch.")
    return "\n".join(text).rstrip("\n") + "\n"


def check_commits(root):
    """The commit of the kit_rppd run, which may differ. Every other run that
    records its commit must have run on the commit of the whole set."""
    root = pathlib.Path(root)
    commit = commit_of(root)
    for path in sorted(root.glob("*.commit")):
        if path.name != "kit_rppd.commit" and commit_of(root, path.name) != commit:
            raise ContributorError(f"{path} names commit {commit_of(root, path.name)}, not {commit} of the other runs")
    return commit_of(root, "kit_rppd.commit") if (root / "kit_rppd.commit").exists() else None


def write_table(root, corner, out):
    nominal, samples, kit = read_runs(root, corner)
    check_none(nominal, samples)
    kit_commit = check_commits(root)
    text = table_text(nominal, samples, corner, commit_of(root), cpu_minutes(root), kit, kit_commit)
    pathlib.Path(out).write_text(text)
    runs = 1 + sum(map(len, samples.values())) + (kit is not None)
    print(f"contributors: {runs} runs of {len(samples)} samples, {out}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("groups").add_argument("cells")
    runner = commands.add_parser("states")
    runner.add_argument("--group", required=True)
    runner.add_argument("--seed", required=True)
    runner.add_argument("--rppd", choices=("nominal", "kit"), default="nominal",
                        help="an rppd without mismatch as the kit's nominal model, or the kit's at mm_ok=0")
    tabler = commands.add_parser("table")
    tabler.add_argument("runs")
    tabler.add_argument("--corner", required=True)
    tabler.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "groups":
            count_groups(args.cells)
        elif args.command == "states":
            run_states(args.group, args.seed, args.rppd == "kit")
        else:
            write_table(args.runs, args.corner, args.out)
    except (ContributorError, OSError, simulate.SimulationError, measure.MeasureError, trim.TrimError,
            header.HeaderError, netlist.NetlistError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
