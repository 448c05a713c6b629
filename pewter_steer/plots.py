# ==============================================================================
# plots.py   datasheet curves from a signoff run folder
# ==============================================================================
"""Writes doc/plots/*.png from the run folder of `signoff run` (schematic
figures at the corners, as the folder holds them)."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import power, stability  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_hot", "cold_high")


def printed(path):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", pathlib.Path(path).read_text())}


def states_plot(run, out, label):
    figure, (phase_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = printed(run / "spec" / "states" / corner / "command.log")
        errors = [values[f"state{state:02d}_phase_error_deg"] for state in range(16)]
        gains = [values[f"state{state:02d}_gain_db"] for state in range(16)]
        phase_axis.plot(range(16), errors, marker="o", markersize=3, label=corner)
        gain_axis.plot(range(16), gains, marker="o", markersize=3, label=corner)
    phase_axis.set(xlabel="code", ylabel="phase error (deg)", title="Phase error after trim, 24 GHz")
    gain_axis.set(xlabel="code", ylabel="gain (dB)", title="Gain, 24 GHz")
    for axis in (phase_axis, gain_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.text(0.01, 0.01, f"states bench, {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "states.png", dpi=110)


def sample_figures(run, corner, name):
    """One figure of every mismatch sample at a corner, in sample order."""
    folders = sorted((run / "spec" / "states").glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"plots: {run} holds no mismatch samples at {corner}")
    return [printed(folder / "command.log")[name] for folder in folders]


def mismatch_plot(run, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0), sharey=True)
    for axis, corner in zip(axes, ("typical", "slow")):
        values = sample_figures(run, corner, "rms_phase_error_deg")
        axis.hist(values, bins=[0.25 * step for step in range(37)], color="tab:blue", edgecolor="white")
        for limit, style in ((9.0, "-"), (6.5, "--")):
            axis.axvline(limit, color="tab:red", linestyle=style, linewidth=0.8)
        axis.set(xlabel="RMS phase error (deg)", title=f"{len(values)} mismatch samples, {corner}, worst {max(values):.2f}")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("samples")
    figure.text(0.01, 0.01, f"states bench, {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "mismatch.png", dpi=110)


def wake_plot(run, out, label):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = power.read(run / "spec" / "power" / corner / "power.txt")
        time = data["time"] * 1e9
        for name, pair in power.TAILS.items():
            tail = sum(data[power.current(f"q.{path}.qnpn13g2")] for path in pair) * 1e3
            axis.plot(time, tail, label=f"{name}, {corner}", linewidth=1)
    axis.set(xlim=(power.RELEASE_NS - 10, power.RELEASE_NS + 80), xlabel="time (ns)", ylabel="tail current (mA)",
             title="Wake-up at code 0001")
    axis.axvline(power.RELEASE_NS, color="grey", linewidth=0.5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    figure.text(0.01, 0.01, f"power bench, {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=110)


def stability_plot(run, out, label):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = run / "spec" / "stability" / corner
        frequency, port_one = stability.read_ports(folder / "port1_state00.txt")
        _, port_two = stability.read_ports(folder / "port2_state00.txt")
        axis.semilogx(frequency / 1e9, stability.mu_factor(stability.s_parameters(port_one, port_two)),
                      label=corner, linewidth=1)
    axis.axhline(1.0, color="grey", linewidth=0.5)
    axis.set(xlabel="frequency (GHz)", ylabel="mu", title="Edwards-Sinsky mu, code 0000")
    axis.grid(True, alpha=0.3, which="both")
    axis.legend(fontsize=6)
    figure.text(0.01, 0.01, f"stability bench, {label}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "stability.png", dpi=110)


def main(arguments):
    """Arguments: the run folder, and the words that name the run on each
    plot, such as the commit that it signed off."""
    run = pathlib.Path(arguments[0] if arguments else "build/signoff/phase_shifter")
    label = arguments[1] if len(arguments) > 1 else run.name
    out = pathlib.Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    states_plot(run, out, label)
    mismatch_plot(run, out, label)
    wake_plot(run, out, label)
    stability_plot(run, out, label)


if __name__ == "__main__":
    main(sys.argv[1:])
