# ==============================================================================
# stability.py   stability bench: deck writer, mu factor and step ringing
# ==============================================================================
"""The macro as a 100 ohm differential two-port with its 50 fF loads. Each of
the 16 states gets two AC sweeps, one driven from each port, and the
Edwards-Sinsky mu factor follows from the S-parameters. A small input step in
the states that load the filter hardest shows what ringing is left."""

import os
import pathlib
import sys

import numpy as np

from . import codes, measure, simulate

SWEEP = "ac dec 40 1g 300g"
BAND_HZ = (1e9, 300e9)
OPEN_VOLTS = 1.0                   # open-circuit differential AC drive
COUPLING = "100p"                  # output termination, past the output common mode
STEP_CODES = (0, 4)                # one cell at full current, I or Q
STEP_MV = 10.0                     # open-circuit differential step
STEP_AT_NS = 0.1
STOP_NS = 1.2
TIME_STEP_PS = 0.5
LATE_WINDOW_NS = (0.5, 1.0)        # after the step, where ringing is read
PORT_VECTORS = ("v(rfin_p)", "v(rfin_n)", "v(rfout_p)", "v(rfout_n)")


class StabilityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------
def _levels(code):
    return codes.controls(code).levels() | codes.trim_levels(0)


def _alter_controls(code):
    return [f"alter v{name} dc = {'$&high' if level else '0'}" for name, level in _levels(code).items()]


def _drive(port_one):
    magnitude = OPEN_VOLTS / 2
    one, two = (magnitude, 0) if port_one else (0, magnitude)
    return [f"alter @v1p[acmag] = {one:g}", f"alter @v1n[acmag] = {one:g}",
            f"alter @v2p[acmag] = {two:g}", f"alter @v2n[acmag] = {two:g}"]


def deck_text(sweep=SWEEP):
    def step(sign):
        return f"pwl(0 0 {STEP_AT_NS:g}n 0 {STEP_AT_NS + 0.005:g}n {sign * STEP_MV / 2000:g})"

    lines = [
        "* stability: the macro as a 100 ohm differential two-port, and a small step",
        "* Written by python3 -m pewter_steer.stability --write; do not edit by hand.",
        ".include $ROOT/circuits/phase_shifter.spice",
        "",
        "* Supplies and reference",
        "vdd      vdd      0  {vdd}",
        "vddd     vddd     0  {vddd}",
        "virefs   irefs    0  {vdd}",
        "iiref    irefs    iref  dc 100u",
        "vpd      pd       0  0",
        "",
        "* Port 1, 50 ohm a side, with the step for the transient",
        f"v1p      s1p      0  dc 0 ac 0 0 {step(1)}",
        f"v1n      s1n      0  dc 0 ac 0 180 {step(-1)}",
        "r1p      s1p      rfin_p  50",
        "r1n      s1n      rfin_n  50",
        "",
        "* Port 2 through coupling capacitors, because the output sits near VDD",
        f"c2p      rfout_p  o2p  {COUPLING}",
        f"c2n      rfout_n  o2n  {COUPLING}",
        "r2p      o2p      s2p  50",
        "r2n      o2n      s2n  50",
        "v2p      s2p      0  dc 0 ac 0 0",
        "v2n      s2n      0  dc 0 ac 0 180",
        "cloadp   rfout_p  0  50f",
        "cloadn   rfout_n  0  50f",
        "",
        "* Macro, trim code 0",
        simulate.TOP,
        *(f"v{name:<7} {name:<7} 0  0" for name in _levels(0)),
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "let high = @vddd[dc]",
    ]
    for code in codes.CODES:
        for port in (1, 2):
            lines += [*_alter_controls(code), *_drive(port == 1), sweep,
                      f"wrdata port{port}_state{code:02d}.txt {' '.join(PORT_VECTORS)}", "destroy all"]
    for code in STEP_CODES:
        lines += [*_alter_controls(code), "options method=trap xmu=0.4",
                  f"tran {TIME_STEP_PS:g}p {STOP_NS:g}n 0 {TIME_STEP_PS:g}p",
                  "linearize v(rfout_p) v(rfout_n)",
                  f"wrdata step_state{code:02d}.txt v(rfout_p) v(rfout_n)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------
def s_parameters(port_one, port_two, open_volts=OPEN_VOLTS):
    """S-parameters of a two-port driven once from each port by a source of
    the reference impedance, with the other port terminated in it. Each
    argument holds the differential (V1, V2) of one drive."""
    (v1a, v2a), (v1b, v2b) = (tuple(np.asarray(value, dtype=complex) for value in drive)
                              for drive in (port_one, port_two))
    if not v1a.shape == v2a.shape == v1b.shape == v2b.shape or v1a.size == 0:
        raise StabilityError("port voltages do not pair up")
    if not all(np.all(np.isfinite(value)) for value in (v1a, v2a, v1b, v2b)):
        raise StabilityError("port voltages that are not finite")
    return {"s11": 2 * v1a / open_volts - 1, "s21": 2 * v2a / open_volts,
            "s12": 2 * v1b / open_volts, "s22": 2 * v2b / open_volts - 1}


def mu_factor(s):
    """Edwards-Sinsky mu: the distance from the centre of the Smith chart to
    the nearest output-stability circle. mu > 1 is unconditional stability."""
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    return (1 - np.abs(s["s11"]) ** 2) / (np.abs(s["s22"] - delta * np.conj(s["s11"])) + np.abs(s["s12"] * s["s21"]))


def read_ports(path, band=BAND_HZ):
    data = simulate.read_complex(path)
    missing = [name for name in PORT_VECTORS if name not in data]
    if missing:
        raise StabilityError(f"{pathlib.Path(path).name} has no {', '.join(missing)}")
    frequency = np.real(data["frequency"])
    if frequency.size < 10 or frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99:
        raise StabilityError(f"{pathlib.Path(path).name} does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return frequency, (data["v(rfin_p)"] - data["v(rfin_n)"], data["v(rfout_p)"] - data["v(rfout_n)"])


def state_mu(folder, code, band=BAND_HZ):
    frequency, port_one = read_ports(pathlib.Path(folder) / f"port1_state{code:02d}.txt", band)
    other, port_two = read_ports(pathlib.Path(folder) / f"port2_state{code:02d}.txt", band)
    if frequency.shape != other.shape or not np.allclose(frequency, other):
        raise StabilityError(f"state {code}: the two sweeps differ in frequency")
    mu = mu_factor(s_parameters(port_one, port_two))
    at = int(np.argmin(mu))
    return float(mu[at]), float(frequency[at])


# ------------------------------------------------------------------------------
# Step ringing
# ------------------------------------------------------------------------------
def ringing_ratio(time, signal, step_at, late_window):
    """Oscillation left in a late window after a step, against the largest
    excursion of the response. The slow decay of the input coupling is taken
    out by a quadratic fit over the window, which no ringing at RF follows."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 20 or not np.all(np.isfinite(signal)):
        raise StabilityError("step: time and signal do not pair up, or too little data")
    before = time < step_at
    late = (time >= step_at + late_window[0]) & (time <= step_at + late_window[1])
    if not np.any(before) or np.count_nonzero(late) < 20 or time[-1] < step_at + late_window[1]:
        raise StabilityError("step: no samples before the step or in the late window")
    response = signal - np.mean(signal[before])
    excursion = float(np.max(np.abs(response[~before])))
    if excursion <= 1e-9 * float(np.max(np.abs(signal))):
        raise StabilityError("step: the output does not move")
    fit = np.polyval(np.polyfit(time[late] - time[late][0], response[late], 2), time[late] - time[late][0])
    return float(np.max(np.abs(response[late] - fit)) / excursion)


def step_ringing(folder, code):
    data = simulate.read_complex(pathlib.Path(folder) / f"step_state{code:02d}.txt")
    if "time" not in data or "v(rfout_p)" not in data or "v(rfout_n)" not in data:
        raise StabilityError(f"step_state{code:02d}.txt lacks time or the outputs")
    return ringing_ratio(data["time"], data["v(rfout_p)"] - data["v(rfout_n)"], STEP_AT_NS * 1e-9,
                         tuple(value * 1e-9 for value in LATE_WINDOW_NS))


def report(folder, band=BAND_HZ):
    """Print the figures of a finished run in folder."""
    worst = []
    for code in codes.CODES:
        mu, frequency = state_mu(folder, code, band)
        print(f"state{code:02d}_mu_min = {mu:.4f}")
        worst.append((mu, frequency, code))
    mu, frequency, code = min(worst)
    print(f"mu_min_state = {code}")
    print(f"mu_min_ghz = {frequency / 1e9:.2f}")
    print(f"mu_min = {mu:.4f}")
    rings = [step_ringing(folder, code) for code in STEP_CODES]
    for code, ring in zip(STEP_CODES, rings):
        print(f"state{code:02d}_ringing = {ring:.5f}")
    print(f"ringing_max = {measure.worst(rings):.5f}")


def main(arguments):
    if arguments[:1] == ["--write"]:
        folder = pathlib.Path(arguments[1]) if len(arguments) > 1 else simulate.ROOT / "benches"
        (folder / "stability.sp").write_text(deck_text())
        return
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("stability: SIGNOFF_DIR is not set; run this through signoff") from None
    report(folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StabilityError, measure.MeasureError, simulate.SimulationError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
