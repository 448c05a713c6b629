# ==============================================================================
# function.py   function benches: deck writer and code check
# ==============================================================================
"""The logic loads codes at 100 MHz while small 24 GHz tone bursts run through
the macro. Each code's output phase over a window of the transient is held
against the phase of an AC run of the same code at the same corner and
against the ideal step. The bench writes and runs both decks itself, because
the co-simulated logic can serve only one analysis of an ngspice session.
The step check runs the four-code transient again with the step in the
reading windows halved, and prints the largest change of phase and gain."""

import pathlib
import sys

import numpy as np

from . import codes, measure, simulate

SCHEDULES = {
    "function": tuple(codes.CODES),
    # Every steer and sign line moves, and codes 0101 and 1101 are the states
    # closest to the half-step window at the corners.
    "function_short": (0, 5, 13, 10),
}

CLOCK_NS = 10.0
START_NS = 10.0            # first load edge, the first clock after reset
HOLD_NS = 10.0             # one code every clock
WINDOW_NS = (16.0, 19.5)   # after the load edge, where the phase is read
TONE_MV = 20.0           # open-circuit differential amplitude
TONE_LEAD_NS = 1.5       # tone fully on before each window
TONE_RAMP_NS = 0.3
WINDOW_STEP_PS = 2.0     # largest step inside each reading window, 21 points a period
MAX_STEP_PS = 20.0       # largest step elsewhere
AC_LIMIT_DEG = 3.0
IDEAL_LIMIT_DEG = codes.STEP_DEG / 2


LINES = ("steer2", "steer1", "steer0", "sign_i", "sign_q")
VECTORS = ("time", "v(rfin_p)", "v(rfin_n)", "v(rfout_p)", "v(rfout_n)", *(f"v({line})" for line in LINES))


class FunctionError(ValueError):
    pass


def load_edge_ns(index):
    return START_NS + index * HOLD_NS


def window_ns(index):
    """The encoder registers the code one clock after its load edge, and the
    next code one clock later, so the window closes 0.5 ns before that: the
    outputs have had 6 ns to settle."""
    edge = load_edge_ns(index)
    return edge + WINDOW_NS[0], edge + WINDOW_NS[1]


def stop_ns(schedule):
    return window_ns(len(schedule) - 1)[1] + 1.0


def envelope_points(schedule, window_step_ps=WINDOW_STEP_PS):
    """The tone runs only around each window. Between windows the time step
    is free to grow, so the transient costs about half of a steady tone.
    Inside each window the envelope has a corner every window_step_ps, and
    the simulator lands on each, so no step there is longer."""
    points = [(0, "0")]
    for index in range(len(schedule)):
        start, stop = window_ns(index)
        count = int(np.ceil((stop - start) * 1e3 / window_step_ps))
        grid = [(float(time), "1") for time in np.linspace(start, stop, count + 1)]
        points += [(start - TONE_LEAD_NS - TONE_RAMP_NS, "0"), (start - TONE_LEAD_NS, "1"),
                   *grid, (stop + TONE_RAMP_NS, "0")]
    return points


def pwl_lines(name, node, points, per_line=8):
    """A piecewise-linear source over continuation lines."""
    pairs = [f"{time:.6g}n {level}" for time, level in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return [f"{name:<8} {node:<8} 0  pwl(", *(f"+ {row}" for row in rows), "+ )"]


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------
def _bit_source(name, schedule, bit, vddd_name="vddd"):
    """A code bit that changes 2.5 ns before each load edge, with 100 ps edges."""
    level = 0
    points = [(0, "0")]
    for index, code in enumerate(schedule):
        new = (code >> bit) & 1
        if new != level:
            at = load_edge_ns(index) - 2.5
            points += [(at, f"{{{level}*{vddd_name}}}"), (at + 0.1, f"{{{new}*{vddd_name}}}")]
            level = new
    return f"v{name:<7} {name:<7} 0  {simulate.pwl(points)}"


def deck_text(name, root=simulate.ROOT, window_step_ps=WINDOW_STEP_PS):
    """Body and control of the transient deck, which the run puts behind its
    model header and cells."""
    schedule = SCHEDULES[name]
    load_points = [(0, "0")]
    for index in range(len(schedule)):
        edge = load_edge_ns(index)
        load_points += [(edge - 3.0, "0"), (edge - 2.9, "{vddd}"), (edge + 2.0, "{vddd}"), (edge + 2.1, "0")]
    lines = [
        "* Supplies and reference",
        "vdd      vdd      0  {vdd}",
        "vddd     vddd     0  {vddd}",
        "virefs   irefs    0  {vdd}",
        "iiref    irefs    iref  dc 100u",
        "vpd      pd       0  0",
        "",
        "* 24 GHz tone bursts through 100 ohm differential",
        *pwl_lines("venv", "envelope", envelope_points(schedule, window_step_ps)),
        f"bsrcp    srcp     0  v = {TONE_MV / 2:g}m * v(envelope) * sin(2 * pi * 24g * time)",
        f"bsrcn    srcn     0  v = {-TONE_MV / 2:g}m * v(envelope) * sin(2 * pi * 24g * time)",
        "rsrcp    srcp     rfin_p  50",
        "rsrcn    srcn     rfin_n  50",
        "",
        "* Clock, reset, load and code through 100 ohm",
        "vclk     clks     0  pulse(0 {vddd} 10n 50p 50p 4.95n 10n)",
        "rclk     clks     clk  100",
        "vrst     rsts     0  pwl(0 0 3n 0 3.1n {vddd})",
        "rrst     rsts     rst_n  100",
        f"vload    loads    0  {simulate.pwl(load_points)}",
        "rload    loads    load  100",
    ]
    for bit in range(4):
        lines.append(_bit_source(f"codes{bit}", schedule, bit))
        lines.append(f"rcode{bit}   codes{bit}   code{bit}  100")
    lines += [
        "",
        "* Logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{root}/build/logic/phase_logic_cosim.vvp"]',
        "* One threshold: an unknown level between two would make each clock edge",
        "* two rising edges (0 to x, x to 1) in the Verilog, and the encoder would",
        "* take the code on its load edge, a clock earlier than the gates.",
        ".model tobits adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p)",
        ".model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)",
        "abits [clk rst_n load pd code3 code2 code1 code0] [dclk drst dload dpd dcode3 dcode2 dcode1 dcode0] tobits",
        "alogic [dclk drst dload dpd dcode3 dcode2 dcode1 dcode0] [dsteer2 dsteer1 dsteer0 dsign_i dsign_q] logic",
        "aout [dsteer2 dsteer1 dsteer0 dsign_i dsign_q] [steer2 steer1 steer0 sign_i sign_q] toanalog",
        "",
        "* Macro, trim code 0, 50 fF loads",
        simulate.TOP,
        *(f"v{line:<7} {line:<7} 0  0" for line in codes.trim_levels(0)),
        "cloadp   rfout_p  0  50f",
        "cloadn   rfout_n  0  50f",
        "",
        "* The trapezoidal rule, undamped: its error falls with the square of the",
        "* step, which the envelope's corners bound in the windows.",
        ".options method=trap xmu=0.5",
        "",
        ".control",
        f"save {' '.join(VECTORS[1:])}",
        f"tran {window_step_ps:g}p {stop_ns(schedule):g}n 0 {MAX_STEP_PS:g}p",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata tran.txt {' '.join(VECTORS[1:])}",
        f"meas tran stop_time find v(rfout_p) at={stop_ns(schedule) - 0.5:g}n",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------
def read_tran(path):
    data = simulate.read_complex(path)
    if list(data) != list(VECTORS):
        raise FunctionError(f"{pathlib.Path(path).name}: columns {list(data)}, not {list(VECTORS)}")
    if data["time"].size < 100:
        raise FunctionError(f"{pathlib.Path(path).name}: too little data")
    return data


def tran_readings(data, schedule):
    """Phase in degrees and gain in dB of the output against the input pins,
    in each code's window."""
    pins = data["v(rfin_p)"] - data["v(rfin_n)"]
    out = data["v(rfout_p)"] - data["v(rfout_n)"]
    phases, gains = [], []
    for index in range(len(schedule)):
        start, stop = (value * 1e-9 for value in window_ns(index))
        out_amplitude, out_phase = measure.tone_fit(data["time"], out, simulate.FREQUENCY, start, stop)
        in_amplitude, in_phase = measure.tone_fit(data["time"], pins, simulate.FREQUENCY, start, stop)
        phases.append(float(measure.wrap_deg(out_phase - in_phase)))
        gains.append(20 * float(np.log10(out_amplitude / in_amplitude)))
    return phases, gains


def code_changes(coarse, fine):
    """Change of each code's phase (deg) and gain (dB) between two runs'
    readings, each a (phases, gains) pair."""
    (phases, gains), (fine_phases, fine_gains) = coarse, fine
    if not len(phases) == len(gains) == len(fine_phases) == len(fine_gains) > 0:
        raise FunctionError("the two runs' readings differ in length")
    return [(abs(float(measure.wrap_deg(phase - fine_phase))), abs(gain - fine_gain))
            for phase, gain, fine_phase, fine_gain in zip(phases, gains, fine_phases, fine_gains)]


def largest(changes):
    """Largest phase and largest gain change over the codes."""
    return tuple(max(column) for column in zip(*changes))


def applied_codes(data, schedule, vddd):
    """The codes that the control lines hold in the middle of each window,
    read back through the code table; an empty set where no code has those
    levels."""
    by_levels = {}
    for code in codes.CODES:
        levels = codes.controls(code).levels()
        by_levels.setdefault(tuple(levels[line] for line in LINES), set()).add(code)
    found = []
    for index in range(len(schedule)):
        start, stop = (value * 1e-9 for value in window_ns(index))
        middle = int(np.argmin(np.abs(data["time"] - (start + stop) / 2)))
        levels = []
        for line in LINES:
            volts = data[f"v({line})"][middle]
            if 0.2 * vddd < volts < 0.8 * vddd:
                raise FunctionError(f"{line} is between levels ({volts:.3f} V) in window {index}")
            levels.append(int(volts > vddd / 2))
        found.append(by_levels.get(tuple(levels), set()))
    return found


def judge(schedule, tran, ac, applied=None):
    """Codes in place: the control lines hold the code, and the transient
    phase lies within 3 deg of the code's AC phase and within half a step of
    code 0000's phase plus k steps."""
    applied = applied if applied is not None else [{code} for code in schedule]
    if not len(schedule) == len(tran) == len(ac) == len(applied):
        raise FunctionError("schedule, transient and AC phases differ in length")
    if 0 not in schedule:
        raise FunctionError("the schedule has no code 0000 to refer the phases to")
    reference = tran[schedule.index(0)]
    rows = []
    for code, tran_phase, ac_phase, held in zip(schedule, tran, ac, applied):
        to_ac = abs(float(measure.wrap_deg(tran_phase - ac_phase)))
        to_ideal = abs(float(measure.wrap_deg(tran_phase - reference - code * codes.STEP_DEG)))
        rows.append((code, to_ac, to_ideal, code in held and to_ac <= AC_LIMIT_DEG and to_ideal <= IDEAL_LIMIT_DEG))
    return rows


def run_tran(env, name, window_step_ps=WINDOW_STEP_PS, folder=None):
    folder = pathlib.Path(folder or env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([f"* {name}: phase codes loaded at 100 MHz through the logic",
                      *simulate.includes(env["header"], env["netlist"]),
                      deck_text(name, window_step_ps=window_step_ps), ".end", ""])
    simulate.run(text, folder, "tran")
    return read_tran(folder / "tran.txt")


def step_check(env):
    """The four-code transient at the windows' step and at half of it: the
    largest change of any code's phase and gain."""
    schedule = SCHEDULES["function_short"]
    readings = []
    for label, step in (("step", WINDOW_STEP_PS), ("half", WINDOW_STEP_PS / 2)):
        data = run_tran(env, "function_short", step, pathlib.Path(env["dir"]) / label)
        readings.append(tran_readings(data, schedule))
    changes = code_changes(*readings)
    for code, (phase, gain) in zip(schedule, changes):
        print(f"code{code:02d}_phase_change_deg = {phase:.4f}")
        print(f"code{code:02d}_gain_change_db = {gain:.4f}")
    phase, gain = largest(changes)
    print(f"window_step_ps = {WINDOW_STEP_PS:g}")
    print(f"phase_change_deg = {phase:.4f}")
    print(f"gain_change_db = {gain:.4f}")


def ac_phases(env, schedule, vddd):
    folder = pathlib.Path(env["dir"])
    control = []
    for code in dict.fromkeys(schedule):
        control += [*simulate.alter_lines(code, 0, vddd), "ac lin 1 24g 24g",
                    f"wrdata ac{code:02d}.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)", "destroy all"]
    text = simulate.deck(pathlib.Path(env["header"]), env["netlist"], simulate.bench_text(), control)
    simulate.run(text, folder, "ac")
    phases = []
    for code in schedule:
        data = simulate.read_complex(folder / f"ac{code:02d}.txt")
        pins = data["v(rfin_p)"][0] - data["v(rfin_n)"][0]
        out = data["v(rfout_p)"][0] - data["v(rfout_n)"][0]
        phases.append(measure.phase_deg(out, pins))
    return phases


def main(arguments):
    modes = (*SCHEDULES, "step_check")
    if len(arguments) != 1 or arguments[0] not in modes:
        raise SystemExit(f"usage: python3 -m pewter_steer.function {{{'|'.join(modes)}}}")
    env = simulate.environment("function")
    if arguments[0] == "step_check":
        step_check(env)
        return
    schedule = SCHEDULES[arguments[0]]
    vddd = float(env["vddd"])
    data = run_tran(env, arguments[0])
    tran, _ = tran_readings(data, schedule)
    applied = applied_codes(data, schedule, vddd)
    ac = ac_phases(env, schedule, vddd)
    rows = judge(schedule, tran, ac, applied)
    for (code, to_ac, to_ideal, _), held in zip(rows, applied):
        print(f"code{code:02d}_held = {int(code in held)}")
        print(f"code{code:02d}_to_ac_deg = {to_ac:.3f}")
        print(f"code{code:02d}_to_ideal_deg = {to_ideal:.3f}")
    print(f"codes_in_place = {sum(row[3] for row in rows)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FunctionError, measure.MeasureError, simulate.SimulationError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
