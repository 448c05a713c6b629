# ==============================================================================
# compression.py   transistor tone sweep against the model's P1dB
# ==============================================================================
"""Command bench of the input 1 dB compression point in state 0010 at 24 GHz,
from a tone sweep of the whole transistor circuit and from the model fitted
at the same corner."""

import pathlib
import sys

import numpy as np

from . import measure, model, netlist, simulate

CODE = 0b0010

# Two levels far below compression set the small-signal gain, then 1 dB steps
# on the model's own grid across the compression of the macro.
LEVELS_DBM = (-40.0, -30.0, -20.0, -18.0, -16.0, -15.0, -14.0, -13.0, -12.0, -11.0, -10.0, -9.0, -8.0,
              -7.0, -6.0)
TRANSIENT = {"step": 1e-12, "stop": 0.6e-9, "window": (0.35e-9, 0.6e-9)}


# ==============================================================================
# Transistor tone sweep
# ==============================================================================
def bench_lines(frequency=model.FREQUENCY):
    """Supplies, a 100 ohm differential tone source, the 50 fF loads and one
    DC source for each control line."""
    lines = [
        *simulate.SUPPLY_LINES,
        f"vsrcp   srcp    0  dc 0 sin(0 1m {frequency:g})",
        f"vsrcn   srcn    0  dc 0 sin(0 -1m {frequency:g})",
        "rsrcp   srcp    rfin_p  50",
        "rsrcn   srcn    rfin_n  50",
        "cloadp  rfout_p 0  50f",
        "cloadn  rfout_n 0  50f",
        simulate.TOP,
    ]
    lines += [f"v{line:<7} {line:<7} 0  0" for line in simulate.control_lines()]
    return "\n".join(lines) + "\n"


def run_circuit_tone(env, folder, code=CODE, levels_dbm=LEVELS_DBM):
    """Output tone of the whole circuit at each available source level, one
    transient a level."""
    vddd = float(env["vddd"])
    control = simulate.alter_lines(code, model.TRIM, vddd)
    for index, level in enumerate(levels_dbm):
        half = float(model.open_amplitude(level)) / 2
        control += [f"alter @vsrcp[sin] = [ 0 {half:.6g} {model.FREQUENCY:g} ]",
                    f"alter @vsrcn[sin] = [ 0 {-half:.6g} {model.FREQUENCY:g} ]",
                    f"tran {TRANSIENT['step']:g} {TRANSIENT['stop']:g} 0 {TRANSIENT['step']:g}",
                    f"wrdata tone{index:02d}.txt v(rfout_p) v(rfout_n)", "destroy all"]
    text = simulate.deck(pathlib.Path(env["header"]), env["netlist"], bench_lines(), control,
                         title="phase shifter tone sweep")
    simulate.run(text, folder, "circuit_tone")

    start, stop = TRANSIENT["window"]
    amplitudes = []
    for index in range(len(levels_dbm)):
        table = model.read_table(pathlib.Path(folder) / f"tone{index:02d}.txt")
        out = model.column(table, "v(rfout_p)") - model.column(table, "v(rfout_n)")
        amplitudes.append(model.tone_amplitude(model.column(table, "time"), out, model.FREQUENCY, start, stop))
    return np.array(amplitudes)


def p1db_difference(model_dbm, circuit_dbm):
    """Magnitude of the model's compression point less the circuit's, in dB."""
    values = np.array([model_dbm, circuit_dbm], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("p1db difference: two finite compression points wanted")
    return float(abs(values[0] - values[1]))


# ==============================================================================
# Bench
# ==============================================================================
def main():
    env = simulate.environment("compression")
    folder = pathlib.Path(env["dir"])
    values, facts = model.fit_blocks(env, folder)
    card = model.model_card(values)
    (folder / "model_card.spice").write_text(card)
    osdi = model.compile_model(folder)
    model_dbm = model.run_model_compression(folder, osdi, card)[CODE]

    amplitudes = run_circuit_tone(env, folder)
    circuit_dbm = model.input_p1db(LEVELS_DBM, amplitudes)

    print(f"input_limit_v = {facts['vlim']:.5f}")
    print(f"circuit_input_p1db_dbm = {circuit_dbm:.3f}")
    print(f"model_input_p1db_dbm = {model_dbm:.3f}")
    print(f"p1db_difference_db = {p1db_difference(model_dbm, circuit_dbm):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, measure.MeasureError, model.FitError, netlist.NetlistError) as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)
