# ==============================================================================
# startup.py   start-up bench: the supplies rise from zero
# ==============================================================================
"""The whole top level with both supplies ramped from zero, IREF rising with
VDD, the logic as kit cells held in reset until the supplies are up and then
loaded with code 0011, the 100 ohm source and 50 fF on each output. Each
sequence is one transient of its own. A npn13G2 is counted while the bias
block's enable (act) is high, the device carries 1 uA or more, and both
supplies are within their ranges (VDD from 2.4 V, VDDD from 1.08 V); the
figure is its highest collector-emitter voltage.

The sequence that the datasheet states holds PD high while the supplies rise
and releases it RELEASE_AFTER_NS after both supplies are within their
ranges. The early sequence releases PD 50 ns after 100 ns ramps, which that
statement forbids; it is printed to show why the statement is needed."""

import dataclasses
import os
import pathlib
import sys

import numpy as np

from . import codes, measure, power, simulate

CODE = 0b0011
VDD_MIN = 2.4
VDDD_MIN = 1.08
CONDUCTING_A = 1e-6
RELEASE_AFTER_NS = 1000.0      # the datasheet's T, after both supplies are in range
EARLY_RELEASE_NS = 50.0        # after the end of the ramps
AFTER_RELEASE_NS = 200.0       # run on after the release
EDGE_NS = 0.05
CLOCK_NS = 10.0
CLOCK_CYCLES = 6               # after the supplies are up; the code loads on the third
MAX_STEP_NS = 2.0             # 0.5 ns moved no figure by over 3 mV at typical
ACT = "xdut.xbias.act"


class StartupError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sequence:
    """Supply ramps as (start, duration) in ns, and when PD is released:
    'early' releases EARLY_RELEASE_NS after the later ramp ends, 'stated'
    RELEASE_AFTER_NS after both supplies are within their ranges."""
    vdd: tuple
    vddd: tuple
    release: str = "stated"


SEQUENCES = {
    "early": Sequence((0, 100), (0, 100), "early"),
    "together_10ns": Sequence((0, 10), (0, 10)),
    "vddd_first": Sequence((1000, 100), (0, 100)),
    "vdd_first": Sequence((0, 100), (1000, 100)),
    "together_5us": Sequence((0, 5000), (0, 5000)),
}
STATED = tuple(name for name, sequence in SEQUENCES.items() if sequence.release == "stated")


def reaches_ns(ramp, level, full):
    """When a ramp from zero to full reaches level."""
    start, duration = ramp
    return start + duration * min(1.0, level / full)


def times(sequence, vdd, vddd):
    """(supplies in range, supplies up, release, stop) in ns."""
    inside = max(reaches_ns(sequence.vdd, VDD_MIN, vdd), reaches_ns(sequence.vddd, VDDD_MIN, vddd))
    up = max(sum(sequence.vdd), sum(sequence.vddd))
    if sequence.release == "early":
        release = up + EARLY_RELEASE_NS
    else:
        release = inside + RELEASE_AFTER_NS
    return inside, up, release, release + AFTER_RELEASE_NS


def ramp(ramp_ns, level):
    start, duration = ramp_ns
    return simulate.pwl([(0, "0"), (start, "0"), (start + duration, level)])


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------
def deck_text(name, header, cells, vdd, vddd, found, root=simulate.ROOT):
    sequence = SEQUENCES[name]
    _, up, release, stop = times(sequence, vdd, vddd)
    # The logic starts once both supplies are up: reset released, a few
    # clocks, the code loaded on the third while PD is still high. The clock
    # then rests low: the bias block and the cells do not use it, and its
    # edges would cap the time step through the long wait before release.
    clock_ns = up + CLOCK_NS
    clock_points = [(0, "0")]
    for cycle in range(CLOCK_CYCLES):
        edge = clock_ns + cycle * CLOCK_NS
        clock_points += [(edge, "0"), (edge + EDGE_NS, "{vddd}"),
                         (edge + CLOCK_NS / 2, "{vddd}"), (edge + CLOCK_NS / 2 + EDGE_NS, "0")]
    reset_ns = up + 3.0
    load_ns = clock_ns + 2 * CLOCK_NS
    follow = ramp(sequence.vddd, "{vddd}")
    # PD is held high from before the supplies rise, by a driver on a 1.2 V
    # supply of the receiver's own, as the datasheet's power-up states
    pd_points = [(0, "{vddd}"), (release, "{vddd}"), (release + EDGE_NS, "0")]
    load_points = [(0, "0"), (load_ns - 3.0, "0"), (load_ns - 3.0 + EDGE_NS, "{vddd}"),
                   (load_ns + 2.0, "{vddd}"), (load_ns + 2.0 + EDGE_NS, "0")]
    inputs = {
        "pd": simulate.pwl(pd_points),
        "clk": simulate.pwl(clock_points),
        "rst_n": simulate.pwl([(0, "0"), (reset_ns, "0"), (reset_ns + EDGE_NS, "{vddd}")]),
        "load": simulate.pwl(load_points),
    }
    inputs |= {f"code{bit}": (follow if (CODE >> bit) & 1 else "0") for bit in reversed(range(4))}
    nodes = {node for device in found for node in (device.collector, device.emitter)} - {"0"}
    vectors = ["v(vdd)", "v(vddd)", "v(pd)", f"v({ACT})", "v(xdut.vbase)",
               *(f"v({node})" for node in sorted(nodes)), *(power.current(device.device) for device in found)]
    vectors = list(dict.fromkeys(vectors))
    lines = [
        f"* startup {name}: supplies from zero, PD released at {release:g} ns",
        *simulate.includes(header, cells),
        f'.include "{root / power.GATES}"',
        "",
        "* Supplies from zero, and IREF rising with VDD",
        f"vdd      vdd      0  {ramp(sequence.vdd, '{vdd}')}",
        f"vddd     vddd     0  {follow}",
        f"virefs   irefs    0  {ramp(sequence.vdd, '{vdd}')}",
        f"iiref    irefs    iref  {ramp(sequence.vdd, '100u')}",
        "",
        f"* PD and the logic inputs through {power.SOURCE_OHM} ohm, from drivers on VDDD",
        *power.driven(inputs),
        f"xlogic   {' '.join(power.LOGIC_PORTS)} vddd 0 phase_logic",
        "",
        "* Trim code 0, no RF input, 50 fF loads",
        *(f"v{line:<7} {line:<7} 0  {follow if level else '0'}" for line, level in codes.trim_levels(0).items()),
        *simulate.TOP_UNDRIVEN,
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.01n {stop:g}n 0 {MAX_STEP_NS:g}n",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def vce_max(data, found, vdd_min=VDD_MIN, vddd_min=VDDD_MIN):
    """Highest V_CE of a conducting npn13G2 while act is high and both
    supplies are within their ranges, and the time it is reached."""
    counted = (data["v(vdd)"] >= vdd_min - 1e-6) & (data["v(vddd)"] >= vddd_min - 1e-6) \
        & (data[f"v({ACT})"] > data["v(vdd)"] / 2)
    if not np.any(counted):
        raise StartupError("act is never high with both supplies in range")

    def volts(node):
        return np.zeros_like(data["time"]) if node == "0" else data[f"v({node})"]

    collector = np.array([volts(device.collector)[counted] for device in found])
    emitter = np.array([volts(device.emitter)[counted] for device in found])
    current = np.array([data[power.current(device.device)][counted] for device in found])
    worst = measure.vce_max(collector, emitter, current, CONDUCTING_A)
    vce = np.where(current > CONDUCTING_A, collector - emitter, -np.inf)
    device, sample = np.unravel_index(np.argmax(vce), vce.shape)
    return worst, found[device].device, float(data["time"][counted][sample])


def run(name, env, found):
    folder = pathlib.Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddd = float(env["vdd"]), float(env["vddd"])
    text = deck_text(name, env["header"], env["netlist"], vdd, vddd, found)
    simulate.run(text, folder, name)
    data = simulate.read_complex(folder / f"{name}.txt")
    return vce_max(data, found), times(SEQUENCES[name], vdd, vddd)


def main(arguments):
    names = arguments or list(SEQUENCES)
    unknown = [name for name in names if name not in SEQUENCES]
    if unknown:
        raise SystemExit(f"usage: python3 -m pewter_steer.startup [{'|'.join(SEQUENCES)} ...]")
    env = simulate.environment("startup")
    env["vdd"] = os.environ.get("SIGNOFF_VDD") or sys.exit("startup: SIGNOFF_VDD is not set")
    found = power.devices()
    stated = []
    for name in names:
        (worst, device, at_s), (inside, _, release, _) = run(name, env, found)
        print(f"{name}: highest conducting V_CE {worst:.4f} V on {device} at {at_s * 1e9:.1f} ns; "
              f"supplies in range at {inside:g} ns, PD released at {release:g} ns")
        label = "early_release" if name == "early" else name
        print(f"{label}_vce_max_v = {worst:.4f}")
        if name in STATED:
            stated.append(worst)
    if len(stated) == len(STATED):
        print(f"vce_max_v = {max(stated):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StartupError, measure.MeasureError, simulate.SimulationError, power.PowerError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
