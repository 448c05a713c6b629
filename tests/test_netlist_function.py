# ==============================================================================
# test_netlist_function.py   npn finder and code placement
# ==============================================================================
import numpy as np
import pytest

from pewter_steer import codes, function, netlist, simulate

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_npn_finder_maps_nodes_through_levels():
    text = (CASES / "netlist_two_levels.spice").read_text()
    found = netlist.transistors(text, "xdut a b top")
    assert [device.device for device in found] == ["q.xdut.x1.xq1.qnpn13g2", "q.xdut.x1.xq2.qnpn13g2"]
    assert found[0].collector == "a" and found[0].emitter == "xdut.mid"
    assert found[1].emitter == "xdut.x1.tail"


def test_npn_finder_names_a_flattened_cell_as_its_extraction():
    text = (CASES / "netlist_two_levels.spice").read_text()
    found = netlist.transistors(text, "xdut a b top", flat=("top",))
    assert [device.device for device in found] == ["q.xdut.x1_xq1.qnpn13g2", "q.xdut.x1_xq2.qnpn13g2"]
    assert found[0].emitter == "xdut.mid"
    assert found[1].emitter == "xdut.x1_tail"


def test_npn_finder_refuses_a_port_count_mismatch():
    text = (CASES / "netlist_two_levels.spice").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(text, "xdut a top")


def test_npn_finder_without_transistors_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(".subckt top a\nr1 a 0 1\n.ends\n", "xdut n top")


def test_placement_needs_both_limits():
    schedule = (0, 5, 13, 10)
    tran = [10.0, 10 + 5 * 22.5 + 2.0, 10 + 13 * 22.5 - 12.0, 10 + 10 * 22.5]
    ac = [10.0, 10 + 5 * 22.5, 10 + 13 * 22.5 - 12.0, 10 + 10 * 22.5 + 4.0]
    placed = [row[3] for row in function.judge(schedule, tran, ac)]
    assert placed == [True, True, False, False]


def test_placement_wraps_phase():
    rows = function.judge((0, 8), [170.0, -10.0], [170.0, -9.0])
    assert all(row[3] for row in rows)


def test_placement_without_code_zero_fails():
    with pytest.raises(function.FunctionError):
        function.judge((1, 2), [0.0, 1.0], [0.0, 1.0])


def test_windows_follow_the_loads():
    first, second = function.window_ns(0), function.window_ns(1)
    assert second[0] - first[0] == pytest.approx(function.HOLD_NS)
    assert first[0] > function.load_edge_ns(0) + function.CLOCK_NS
    # the next code reaches the encoder one clock after its own load edge
    assert first[1] < function.load_edge_ns(1) + function.CLOCK_NS


def test_tone_is_on_over_every_window_and_off_between():
    schedule = function.SCHEDULES["function"]
    points = [(time, float(level)) for time, level in function.envelope_points(schedule)]
    times = [time for time, _ in points]
    assert times == sorted(times)

    def level(at):
        return float(np.interp(at, times, [value for _, value in points]))

    for index in range(len(schedule)):
        start, stop = function.window_ns(index)
        assert level(start - function.TONE_LEAD_NS) == 1.0 and level(stop) == 1.0
        assert level((start + stop) / 2) == 1.0
        assert level(stop + function.TONE_RAMP_NS + 0.5) == 0.0
    assert level(function.window_ns(0)[0] - 3.0) == 0.0


def test_envelope_corners_bound_the_step_inside_every_window():
    schedule = function.SCHEDULES["function_short"]
    times = [time for time, _ in function.envelope_points(schedule, 2.0)]
    for index in range(len(schedule)):
        start, stop = function.window_ns(index)
        inside = [time for time in times if start <= time <= stop]
        assert inside[0] == pytest.approx(start) and inside[-1] == pytest.approx(stop)
        assert max(np.diff(inside)) <= 2.0e-3 + 1e-12


def test_envelope_source_spans_continuation_lines():
    points = [(0.0, "0"), (1.0, "1"), (1.5, "1"), (2.0, "0")]
    lines = function.pwl_lines("venv", "envelope", points, per_line=3)
    assert lines[0].split() == ["venv", "envelope", "0", "pwl("]
    assert lines[1:] == ["+ 0n 0 1n 1 1.5n 1", "+ 2n 0", "+ )"]


def test_transient_deck_carries_the_window_step():
    text = function.deck_text("function_short", window_step_ps=0.5)
    assert f"tran 0.5p {function.stop_ns(function.SCHEDULES['function_short']):g}n 0 {function.MAX_STEP_PS:g}p" in text
    start, stop = function.window_ns(0)
    assert f"{start + 0.0005:.6g}n 1" in text


def test_step_changes_take_the_largest_over_codes():
    coarse = ([179.0, 10.0, 20.0], [1.00, 2.00, 3.00])
    fine = ([-179.5, 10.1, 19.0], [1.02, 2.00, 2.90])
    phase, gain = function.largest(function.code_changes(coarse, fine))
    assert phase == pytest.approx(1.5) and gain == pytest.approx(0.10)


def test_step_changes_refuse_unequal_runs():
    with pytest.raises(function.FunctionError):
        function.code_changes(([1.0], [1.0]), ([1.0, 2.0], [1.0, 2.0]))


def test_transient_deck_takes_the_logic_from_the_root(tmp_path):
    text = function.deck_text("function_short", root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/logic/phase_logic_cosim.vvp"]' in text
    assert ".include" not in text and ".end\n" not in text
    assert text.count("load") and text.rstrip().endswith(".endc")


def test_printed_values_and_missing_wrdata(tmp_path):
    assert simulate.printed("v(a) = 1.5e+00\n@q.x[ic] = -2e-3\n") == {"v(a)": 1.5, "@q.x[ic]": -2e-3}
    with pytest.raises(simulate.SimulationError):
        simulate.read_complex(tmp_path / "absent.txt")


def test_garbled_tran_file_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(rfout_p)\n0 1\n")
    with pytest.raises(function.FunctionError):
        function.read_tran(path)


def test_wrdata_pairs_real_and_imaginary_columns():
    data = simulate.read_complex(CASES / "wrdata_complex.txt")
    assert data["frequency"][2] == pytest.approx(24e9)
    assert data["v(rfin_p)"][0] == pytest.approx(0.2166727951 - 0.0109079741j)
    assert data["v(rfout_n)"][0] == pytest.approx(-data["v(rfout_p)"][0], rel=1e-9)


def test_wrdata_with_a_missing_column_fails(tmp_path):
    lines = (CASES / "wrdata_complex.txt").read_text().splitlines()
    garbled = [lines[0]] + [" ".join(line.split()[:-1]) for line in lines[1:]]
    (tmp_path / "cut.txt").write_text("\n".join(garbled) + "\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_complex(tmp_path / "cut.txt")


def control_data(schedule, held):
    """Control lines that hold the given codes through each window."""
    time = np.linspace(0, function.stop_ns(schedule) * 1e-9, 4001)
    data = {"time": time}
    for line in function.LINES:
        data[f"v({line})"] = np.zeros_like(time)
    for index, code in enumerate(held):
        start, stop = (value * 1e-9 for value in function.window_ns(index))
        inside = (time >= start - 1e-9) & (time <= stop)
        for line, level in codes.controls(code).levels().items():
            data[f"v({line})"][inside] = 1.2 * level
    return data


def test_applied_codes_read_back_through_the_table():
    schedule = (0, 5, 13, 10)
    found = function.applied_codes(control_data(schedule, schedule), schedule, 1.2)
    assert found == [{0}, {5}, {13}, {10}]


def test_a_code_that_is_not_held_is_not_in_place():
    schedule = (0, 5, 13, 10)
    held = function.applied_codes(control_data(schedule, (0, 3, 13, 10)), schedule, 1.2)
    phases = [code * 22.5 for code in schedule]
    rows = function.judge(schedule, phases, phases, held)
    assert [row[3] for row in rows] == [True, False, True, True]


def test_a_control_line_between_levels_fails():
    schedule = (0, 5)
    data = control_data(schedule, schedule)
    data["v(steer0)"][:] = 0.6
    with pytest.raises(function.FunctionError):
        function.applied_codes(data, schedule, 1.2)

