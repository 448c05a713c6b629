# ==============================================================================
# test_logic_bench.py   logic bench figures and the table it reads
# ==============================================================================
import pathlib

import pytest

from pewter_steer import codes, logic_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Parsing the bench output
# ------------------------------------------------------------------------------
def test_clean_run_gives_its_figures():
    figures = logic_bench.parse(case("logic_good.txt"))
    assert figures == {"failures": 0, "codes_checked": 16, "unknown_outputs_after_reset": 0}


def test_failures_are_read_not_hidden():
    assert logic_bench.parse(case("logic_failures.txt"))["failures"] == 2


@pytest.mark.parametrize("name, reason", [
    ("logic_garbled.txt", "garbled"),
    ("logic_negative.txt", "garbled"),
    ("logic_missing.txt", "missing"),
    ("logic_twice.txt", "printed 2 times"),
    ("logic_cut_short.txt", "end"),
    ("logic_fatal.txt", "missing"),
])
def test_bad_output_is_refused(name, reason):
    with pytest.raises(logic_bench.BenchError, match=reason):
        logic_bench.parse(case(name))


def test_empty_output_is_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("")


# ------------------------------------------------------------------------------
# Expected table
# ------------------------------------------------------------------------------
def test_table_holds_one_word_per_code(tmp_path):
    lines = logic_bench.write_table(tmp_path / "codes.hex").read_text().splitlines()
    assert len(lines) == 16
    assert [int(line, 16) for line in lines] == [codes.controls(code).word() for code in codes.CODES]


# ------------------------------------------------------------------------------
# Real run on the RTL
# ------------------------------------------------------------------------------
def test_rtl_passes_the_bench(tmp_path):
    figures = logic_bench.run(tmp_path)
    assert figures == {"failures": 0, "codes_checked": 16, "unknown_outputs_after_reset": 0}
