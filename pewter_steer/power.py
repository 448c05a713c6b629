# ==============================================================================
# power.py   power bench: deck writer and figures
# ==============================================================================
"""Code 0001 with PD asserted, released and asserted again. The deck is
written from the circuits, because it probes every npn13G2 by name. The
logic runs in the deck as kit cells, with its clock on throughout, and takes
code 0001 while PD is still high."""

import os
import pathlib
import sys

import numpy as np

from . import codes, measure, netlist, simulate

CODE = 1
RELEASE_NS = 200.0
ENTRY_NS = 350.0
STOP_NS = 450.0
# Whole clock periods, from the middle of one high phase to the middle of
# another, because the clock gate takes its charge in spikes at the edges
PD_WINDOW_NS = (152.5, 192.5)      # power-down current, before release
ACTIVE_WINDOW_NS = (292.5, 342.5)  # supply current and final tail currents
SUPPLIES = ("i(vdd)", "i(vddd)", "i(virefs)")
CLOCK_NS = 10.0
RESET_NS = 3.0
LOAD_EDGE_NS = 100.0               # in power-down, clear of the current window
EDGE_NS = 0.05
SOURCE_OHM = 100
GATES = "build/logic/phase_logic.spice"
LOGIC_PORTS = ("clk", "rst_n", "load", "pd", "code3", "code2", "code1", "code0",
               "steer2", "steer1", "steer0", "sign_i", "sign_q")
TOLERANCE = 0.02
CONDUCTING_A = 10e-6
BLOCKS = ("qaf", "core", "gilbert_vga", "dac", "bias", "wires")
# The deck probes the core as its extraction names it (xvi.ep becomes xvi_ep),
# so it runs on the drawn core and not with --schematic.
DRAWN = ("core",)
# The kit cells of the top level are walked from the kit's own netlist
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAILS = {
    "tail_i": ("xdut.xcore.xvi_xqlp", "xdut.xcore.xvi_xqln"),
    "tail_q": ("xdut.xcore.xvq_xqlp", "xdut.xcore.xvq_xqln"),
}


class PowerError(ValueError):
    pass


def schematic_text(*extra):
    """The blocks' schematics and the top level, then any extra files."""
    files = [simulate.ROOT / "circuits" / f"{block}.spice" for block in BLOCKS]
    paths = [*files, *(simulate.ROOT / level for level in simulate.LEVELS), *extra]
    return "\n".join(path.read_text() for path in paths)


def devices():
    return netlist.transistors(schematic_text(), simulate.TOP, flat=DRAWN)


def mos_devices():
    """Every MOS below the top level, the core named as its extraction names
    it. The I cell's spare trim switches have their gates on vss and sit on
    nets that the drawing leaves unlabelled, so the deck cannot name them.
    They are left out here; the labelled trim switches beside them see the
    same voltages, and the states bench reads all of them."""
    try:
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / STDCELLS
    except KeyError:
        raise PowerError("PDK_ROOT is not set, so the kit cells cannot be read") from None
    if not kit.exists():
        raise PowerError(f"no kit cells at {kit}")
    found = netlist.mosfets(schematic_text(kit), simulate.TOP, flat=DRAWN)
    return [device for device in found if not (device.device.startswith("xdut.xcore.") and device.gate == "0")]


def current(device):
    return f"@{device}[ic]"


def logic_sources():
    """Clock, reset, load and code sources, each through its own resistance."""
    edge = EDGE_NS
    high = CLOCK_NS / 2 - edge
    load = [(0, "0"), (LOAD_EDGE_NS - 3.0, "0"), (LOAD_EDGE_NS - 3.0 + edge, "{vddd}"),
            (LOAD_EDGE_NS + 2.0, "{vddd}"), (LOAD_EDGE_NS + 2.0 + edge, "0")]
    sources = {
        "clk": f"pulse(0 {{vddd}} {CLOCK_NS:g}n {edge:g}n {edge:g}n {high:g}n {CLOCK_NS:g}n)",
        "rst_n": simulate.pwl([(0, "0"), (RESET_NS, "0"), (RESET_NS + edge, "{vddd}")]),
        "load": simulate.pwl(load),
    }
    sources |= {f"code{bit}": f"{{{(CODE >> bit) & 1}*vddd}}" for bit in reversed(range(4))}
    return driven(sources)


def driven(sources):
    """A voltage source for each input, {name: value}, through SOURCE_OHM."""
    lines = []
    for name, value in sources.items():
        lines += [f"v{name:<7} {name + '_s':<8} 0  {value}", f"r{name:<7} {name + '_s':<8} {name:<7}  {SOURCE_OHM}"]
    return lines


def deck_text():
    found = devices()
    mosfets = mos_devices()
    names = {device.device for device in found}
    for pair in TAILS.values():
        for path in pair:
            if f"q.{path}.qnpn13g2" not in names:
                raise PowerError(f"no npn13G2 at {path} for the tail current")
    nodes = {node for device in found for node in (device.collector, device.emitter)}
    nodes = sorted((nodes | {node for device in mosfets for node in simulate.device_nodes(device)}) - {"0", "vdd", "iref"})
    controls = [f"v({name})" for name in codes.controls(CODE).levels()]
    vectors = ["i(vdd)", "i(vddd)", "i(virefs)", "v(vdd)", "v(iref)", *controls, *(f"v({node})" for node in nodes),
               *(current(device.device) for device in found)]
    vectors = list(dict.fromkeys(vectors))
    trim = codes.trim_levels(0)
    pd_points = [(0, "{vddd}"), (RELEASE_NS, "{vddd}"), (RELEASE_NS + EDGE_NS, "0"),
                 (ENTRY_NS, "0"), (ENTRY_NS + EDGE_NS, "{vddd}")]
    lines = [
        "* power: code 0001 loaded in power-down, then release and entry",
        "* Written by python3 -m pewter_steer.power --write; do not edit by hand.",
        f".include $ROOT/{GATES}",
        ".include $ROOT/circuits/phase_shifter.spice",
        "",
        "* Supplies, and IREF from a supply of its own",
        "vdd      vdd      0  {vdd}",
        "vddd     vddd     0  {vddd}",
        "virefs   irefs    0  {vdd}",
        "iiref    irefs    iref  dc 100u",
        "",
        f"* PD and the logic inputs with {EDGE_NS * 1e3:g} ps edges through {SOURCE_OHM} ohm",
        f"vpds     pds      0  {simulate.pwl(pd_points)}",
        f"rpd      pds      pd  {SOURCE_OHM}",
        *logic_sources(),
        "",
        "* Logic as kit cells, clocked through power-down",
        f"xlogic   {' '.join(LOGIC_PORTS)} vddd 0 phase_logic",
        "",
        "* Static trim, no RF input",
        *(f"v{name:<7} {name:<7} 0  {{{level}*vddd}}" for name, level in trim.items()),
        *simulate.TOP_UNDRIVEN,
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.1n {STOP_NS:g}n 0 0.1n",
        "* The simulator's own time points, not a linearized grid, which would",
        "* miss the clock gate's current spikes and short voltage peaks",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata power.txt " + " ".join(vectors),
        f"meas tran idle_vdd avg i(vdd) from={PD_WINDOW_NS[0]:g}n to={PD_WINDOW_NS[1]:g}n",
        f"meas tran idle_vddd avg i(vddd) from={PD_WINDOW_NS[0]:g}n to={PD_WINDOW_NS[1]:g}n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read(path):
    data = simulate.read_complex(path)
    if data[next(iter(data))].size < 10:
        raise PowerError(f"{pathlib.Path(path).name} holds too little data")
    return data


def window(data, name, window_ns):
    """The samples of a vector inside a window of the transient."""
    time = data["time"]
    inside = (time >= window_ns[0] * 1e-9) & (time <= window_ns[1] * 1e-9)
    if not np.any(inside):
        raise PowerError(f"no samples of {name} between {window_ns[0]} and {window_ns[1]} ns")
    return data[name][inside]


def window_mean(data, name, window_ns):
    return measure.window_average(data["time"], data[name], window_ns[0] * 1e-9, window_ns[1] * 1e-9)


def figures(data, found, mosfets=()):
    """Each figure, or the reason it cannot be had. One figure that fails to
    measure leaves the others standing, and signoff fails its rows alone."""
    for name in ("time", *SUPPLIES):
        if name not in data:
            raise PowerError(f"the data has no {name}")
    results = {}

    def figure(name, compute):
        try:
            results[name] = compute()
        except (measure.MeasureError, PowerError, KeyError) as error:
            results[name] = error

    # Supplies source current, so their branch currents are negative
    figure("power_down_current_ua", lambda: -1e6 * (window_mean(data, "i(vdd)", PD_WINDOW_NS)
                                                    + window_mean(data, "i(vddd)", PD_WINDOW_NS)))
    figure("supply_current_ma", lambda: -1e3 * window_mean(data, "i(vdd)", ACTIVE_WINDOW_NS))
    figure("iref_ua", lambda: -1e6 * window_mean(data, "i(virefs)", ACTIVE_WINDOW_NS))

    # Compliance left to the reference that feeds IREF
    def iref_room(window_ns):
        return float(np.min(window(data, "v(vdd)", window_ns) - window(data, "v(iref)", window_ns)))

    figure("iref_room_v", lambda: min(iref_room(PD_WINDOW_NS), iref_room(ACTIVE_WINDOW_NS)))

    def wake(pair):
        tail = sum(data[current(f"q.{path}.qnpn13g2")] for path in pair)
        return 1e9 * measure.settling_time(data["time"], tail, RELEASE_NS * 1e-9, TOLERANCE,
                                           tuple(value * 1e-9 for value in ACTIVE_WINDOW_NS))

    figure("wake_up_tail_i_ns", lambda: wake(TAILS["tail_i"]))
    figure("wake_up_tail_q_ns", lambda: wake(TAILS["tail_q"]))
    tails = [results["wake_up_tail_i_ns"], results["wake_up_tail_q_ns"]]
    results["wake_up_ns"] = next((value for value in tails if isinstance(value, Exception)), None) or max(tails)

    def volts(node):
        return np.zeros_like(data["time"]) if node == "0" else data[f"v({node})"]

    figure("vce_max_v", lambda: measure.vce_max([volts(device.collector) for device in found],
                                                [volts(device.emitter) for device in found],
                                                [data[current(device.device)] for device in found], CONDUCTING_A))

    # Every MOS through entry, release and the active window
    if mosfets:
        try:
            stress, line, table = simulate.mos_stress(list(mosfets), simulate.node_reader(data))
            results |= stress
            results["mos_stress_worst"] = line
            results["mos_stress_table"] = table
        except measure.MeasureError as error:
            results["mos_stress_ratio_max"] = error
    return results


def main(arguments):
    if arguments[:1] == ["--write"]:
        folder = pathlib.Path(arguments[1]) if len(arguments) > 1 else simulate.ROOT / "benches"
        (folder / "power.sp").write_text(deck_text())
        return
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("power: SIGNOFF_DIR is not set; run this through signoff") from None
    results = figures(read(folder / "power.txt"), devices(), mos_devices())
    if "mos_stress_table" in results:
        (folder / "mos_stress.txt").write_text(results.pop("mos_stress_table"))
    worst = results.pop("mos_stress_worst", None)
    for name, value in results.items():
        if isinstance(value, Exception):
            print(f"power: {name} not measured: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.4f}")
    if worst:
        print(worst)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PowerError, measure.MeasureError, netlist.NetlistError, simulate.SimulationError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
