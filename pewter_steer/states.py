# ==============================================================================
# states.py   states bench: trim, then the 16 states by AC
# ==============================================================================
"""Command bench. Finds the trim on this die at the typical corner and 27 C,
then simulates the 16 states at the run's own corner with that trim."""

import pathlib
import re
import sys

import numpy as np

from . import codes, header, measure, netlist, simulate, trim

AC_SWEEP = "ac lin 5 23g 25g"


# The AC run keeps its operating point as plot op1 (option keepopinfo), so the
# probes read it there and no state needs an operating point of its own: each
# one starts from zero and costs about a second of gmin stepping.
KEEP_OPERATING_POINT = "option keepopinfo"


def state_block(label, alters, devices, probe, others=()):
    lines = [*alters, AC_SWEEP, f"wrdata {label}.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)"]
    if probe:
        lines += ["setplot op1", f"echo begin {label}", *simulate.probe_lines(devices, others), f"echo end {label}"]
    return [*lines, "destroy all"]


def section(log, label):
    match = re.search(rf"(?s)begin {label}\n(.*?)end {label}\n", log)
    if not match:
        raise simulate.SimulationError(f"the log holds no results for {label}")
    return simulate.printed(match[1])


def response(folder, label):
    data = simulate.read_complex(pathlib.Path(folder) / f"{label}.txt")
    frequency = data["frequency"]
    at = int(np.argmin(np.abs(frequency - simulate.FREQUENCY)))
    if abs(frequency[at] - simulate.FREQUENCY) > 1e6:
        raise simulate.SimulationError(f"{label}: no point at 24 GHz")
    pins = data["v(rfin_p)"] - data["v(rfin_n)"]
    out = data["v(rfout_p)"] - data["v(rfout_n)"]
    return {
        "gain_db": measure.gain_db(out[at], pins[at]),
        "phase_deg": measure.phase_deg(out[at], pins[at]),
        "s11_db": measure.worst_s11_db(pins, np.ones_like(pins)),
    }


FIRST_CODES = (-16, 0, 15)


def trim_responses(env, folder, header, trim_codes, vddd, name):
    """The 0 and 90 degree states at each trim code, from one ngspice run."""
    control = []
    for code in trim_codes:
        for state in (0, 4):
            label = f"{name}{code + 16:02d}s{state}"
            control += state_block(label, simulate.alter_lines(state, code, vddd), [], False)
    text = simulate.deck(header, env["netlist"], simulate.bench_text(), control)
    simulate.run(text, folder, name)
    state_i = {code: response(folder, f"{name}{code + 16:02d}s0") for code in trim_codes}
    state_q = {code: response(folder, f"{name}{code + 16:02d}s4") for code in trim_codes}
    return state_i, state_q


def trim_gains(env, folder, typical, trim_codes, vddd_typical, name):
    state_i, state_q = trim_responses(env, folder, typical, trim_codes, vddd_typical, name)
    return ({code: state_i[code]["gain_db"] for code in trim_codes},
            {code: state_q[code]["gain_db"] for code in trim_codes})


def trim_quadrature(env, folder, vddd):
    """Phase of the 90 degree state against the 0 degree state at the ends
    and the middle of the trim range, at the run's own corner, and the larger
    of the two slopes in degrees a code."""
    state_i, state_q = trim_responses(env, folder, pathlib.Path(env["header"]), FIRST_CODES, vddd, "slope")
    quadrature = {code: float(measure.wrap_deg(state_q[code]["phase_deg"] - state_i[code]["phase_deg"]))
                  for code in FIRST_CODES}
    low, middle, high = FIRST_CODES
    slopes = ((quadrature[middle] - quadrature[low]) / (middle - low),
              (quadrature[high] - quadrature[middle]) / (high - middle))
    return quadrature, max(abs(slope) for slope in slopes)


def find_trim(env, folder, vddd_typical):
    """Gains of the 0 and 90 degree states on this die at the typical corner
    and 27 C: three codes across the range, then the codes next to the
    interpolated balance, then single codes until the best code's neighbours
    are all simulated. Usually two runs and 6 codes."""
    typical = pathlib.Path(folder) / "typical_header.spice"
    typical.write_text(header.typical_header(pathlib.Path(env["header"]).read_text()))
    gain_i, gain_q = trim_gains(env, folder, typical, FIRST_CODES, vddd_typical, "trima")
    wanted = [code for code in trim.neighbours(trim.estimate(gain_i, gain_q)) if code not in gain_i]
    for run in "bcdef":
        if not wanted:
            return trim.choose_trim(gain_i, gain_q), gain_i, gain_q
        more_i, more_q = trim_gains(env, folder, typical, wanted, vddd_typical, f"trim{run}")
        gain_i, gain_q = gain_i | more_i, gain_q | more_q
        wanted = trim.unsettled(gain_i, gain_q)
    raise trim.TrimError(f"trim: the best code is still at the edge of the simulated codes after {len(gain_i)} codes")


def state_table(phases, errors, gains):
    """The 16 states as text columns, phase taken against code 0000."""
    rows = ["code  phase_deg  error_deg  gain_db"]
    for state in codes.CODES:
        phase = float(measure.wrap_deg(phases[state] - phases[0]))
        rows.append(f"{state:04b}  {phase:9.2f}  {errors[state]:9.2f}  {gains[state]:7.2f}")
    return "\n".join(rows) + "\n"


def main():
    env = simulate.environment("states")
    folder = pathlib.Path(env["dir"])
    vddd = float(env["vddd"])
    vddd_typical = float(header.typical_corner()["params"]["vddd"])

    code, gain_i, gain_q = find_trim(env, folder, vddd_typical)
    quadrature, slope = trim_quadrature(env, folder, vddd)

    devices = simulate.transistors(env["netlist"])
    mosfets = simulate.mosfets(env["netlist"])
    resistors = simulate.resistors(env["netlist"])
    control = [KEEP_OPERATING_POINT]
    for state in codes.CODES:
        control += state_block(f"state{state:02d}", simulate.alter_lines(state, code, vddd), devices, True,
                               [*mosfets, *resistors])
    text = simulate.deck(pathlib.Path(env["header"]), env["netlist"], simulate.bench_text(), control)
    log = simulate.run(text, folder, "states")

    results = [response(folder, f"state{state:02d}") for state in codes.CODES]
    phases = [result["phase_deg"] for result in results]
    gains = [result["gain_db"] for result in results]
    errors = measure.state_phase_errors(phases)
    points = [section(log, f"state{state:02d}") for state in codes.CODES]
    vce = max(simulate.vce_of(values, devices) for values in points)
    volts = simulate.node_reader(points)
    stress, stress_line, stress_table = simulate.mos_stress(mosfets, volts)
    across, across_line = simulate.resistor_voltages(resistors, simulate.vmax_warned(log), volts)

    (folder / "states_table.txt").write_text(state_table(phases, errors, gains))
    (folder / "mos_stress.txt").write_text(stress_table)
    print(f"trim_code = {code}")
    print(f"trim_margin_codes = {trim.margin(code)}")
    print(f"trim_gain_difference_db = {gain_i[code] - gain_q[code]:.4f}")
    for trim_code, phase in quadrature.items():
        print(f"trim_quadrature_{'m' if trim_code < 0 else ''}{abs(trim_code)}_deg = {phase:.3f}")
    print(f"trim_phase_slope_deg_per_code = {slope:.4f}")
    for state in codes.CODES:
        print(f"state{state:02d}_phase_error_deg = {errors[state]:.3f}")
        print(f"state{state:02d}_gain_db = {gains[state]:.3f}")
    print(f"rms_phase_error_deg = {measure.rms_phase_error(phases):.4f}")
    print(f"rms_gain_error_db = {measure.rms_gain_error(gains):.4f}")
    print(f"average_gain_db = {measure.average_gain(gains):.4f}")
    print(f"s11_worst_db = {measure.worst([result['s11_db'] for result in results]):.3f}")
    print(f"vce_max_v = {vce:.4f}")
    for name, value in stress.items():
        print(f"{name} = {value:.4f}")
    for name, value in across.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(stress_line)
    print(across_line)


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, measure.MeasureError, trim.TrimError, header.HeaderError,
            netlist.NetlistError) as error:
        print(f"states: {error}", file=sys.stderr)
        sys.exit(1)
