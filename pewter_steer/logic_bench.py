# ==============================================================================
# logic_bench.py   Icarus run of the phase logic bench
# ==============================================================================
"""The expected words are written from codes.py at run time, so the RTL is held
to the same table as the analog benches. A run that does not end cleanly raises
BenchError."""

import os
import pathlib
import re
import subprocess
import sys

from . import codes

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (
    "logic/tb/phase_logic_tb.sv",
    "logic/rtl/phase_clock_gate.sv",
    "logic/rtl/phase_register.sv",
    "logic/rtl/phase_encoder.sv",
    "logic/rtl/phase_logic.sv",
)
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
TOP = "phase_logic_tb"
FIGURES = ("failures", "codes_checked", "unknown_outputs_after_reset")
END_LINE = "phase_logic_tb: end of run"
TIMEOUT_S = 120


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_models():
    """The kit's Verilog models of its standard cells, for the clock gate."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise BenchError(f"the kit's cell models are missing: {', '.join(missing)}")
    return paths


def write_table(path):
    """One hex word {sign_q, sign_i, steer[2:0]} a line, code 0 first."""
    lines = [f"{codes.controls(code).word():02x}" for code in codes.CODES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def parse(log):
    """The bench's figures as {name: int}. Each must be printed exactly once,
    as 'name = integer', and the run must have reached its last line."""
    figures = {}
    for name in FIGURES:
        lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"figure {name} is missing from the bench output")
        if len(lines) > 1:
            raise BenchError(f"figure {name} is printed {len(lines)} times")
        found = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not found:
            raise BenchError(f"figure {name} is garbled: {lines[0]!r}")
        figures[name] = int(found[1])
    if END_LINE not in log.splitlines():
        raise BenchError("the bench did not reach its end")
    return figures


def run(folder):
    folder = pathlib.Path(folder)
    table = write_table(folder / "codes.hex")
    image = folder / f"{TOP}.vvp"

    # Compile
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                       *(str(ROOT / source) for source in SOURCES), *map(str, kit_models())]
    done = run_tool(compile_command, folder, "compile.log")
    if done.returncode != 0:
        raise BenchError(f"iverilog failed with exit {done.returncode}; see {folder / 'compile.log'}")

    # Simulate
    done = run_tool(["vvp", "-n", str(image), f"+table={table}"], folder, "bench.log")
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp failed with exit {done.returncode}; see {folder / 'bench.log'}")
    return parse(log)


def run_tool(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    (pathlib.Path(folder) / log_name).write_text(done.stdout + done.stderr)
    return done


def main():
    folder = work_folder()
    try:
        figures = run(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures["failures"] or figures["unknown_outputs_after_reset"]:
        print(f"logic bench: mismatches are listed in {folder / 'bench.log'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
