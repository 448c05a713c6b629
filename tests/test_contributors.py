# ==============================================================================
# test_contributors.py   device groups and mismatch rewriting of the cells
# ==============================================================================
import os
import pathlib
import re
import subprocess

import pytest

from pewter_steer import contributors

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = CASES / "contributors_models"


def cells_text():
    return (CASES / "contributors_cells.spice").read_text()


def read(text=None):
    return contributors.read_cells(cells_text() if text is None else text)


def groups(text=None):
    return {device.name: group for device, group in contributors.classify(read(text)).items()}


def rewritten(chosen, text=None, models=MODELS):
    cells = read(text)
    return contributors.rewrite(cells, contributors.classify(cells), chosen, models)


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def following(text, name):
    lines = [line.split() for line in text.splitlines()]
    at = next(index for index, words in enumerate(lines) if words[:1] == [name])
    return lines[at + 1]


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
EXPECTED = {
    "X0": "dac", "X1": "trim", "X2": "sinks", "X3": "sinks", "X4": "dac", "X5": "dac", "X6": "trim",
    "X7": "trim", "X8": "trim", "X9": "trim", "X10": "trim", "X11": "degeneration", "X12": "degeneration",
    "X13": "loads", "X14": "loads", "X15": "collector_feed", "X16": "collector_feed",
    "Xvi_xq1": "quads", "Xvi_xq2": "quads", "Xvi_xq3": "quads", "Xvi_xq4": "quads",
    "Xvi_xqfp": "followers", "Xvi_xqfn": "followers", "Xvi_xqlp": "lower_pairs", "Xvi_xqln": "lower_pairs",
    "xcin_p": "filter_capacitors", "xr1": "filter_resistors", "xrb_p": "filter_resistors",
    "xmref": "bias", "xqf": "bias", "XN0": "logic", "XP0": "logic",
}


def test_every_device_in_its_group():
    assert groups() == EXPECTED


def test_magic_named_trim_branch_is_trim():
    found = groups()
    assert (found["X8"], found["X9"], found["X10"]) == ("trim", "trim", "trim")


def test_emitter_capacitor_is_trim():
    capacitor = "X90 xvq_en trim4 xvq_en vss sg13_lv_nmos ad=8e-12 pd=5e-05 as=8e-12 ps=5e-05 w=2.4e-05 l=1.5u ng=1\n"
    text = cells_text().replace("X7 ", capacitor + "X7 ", 1)
    assert groups(text)["X90"] == "trim"


def test_plain_elements_and_other_cells_are_no_devices():
    names = {device.name for device in read().devices}
    assert not names & {"Cw0", "Cw1", "Rfloat0", "xl1", "xwire", "xc_a"}


def test_continued_line_and_comment_are_read():
    device = next(device for device in read().devices if device.name == "xrb_p")
    assert device.params == ("w=1u", "l=8u", "b=0")
    device = next(device for device in read().devices if device.name == "xr1")
    assert device.params == ("w=2u", "l=0.9u", "b=0")


def test_device_in_no_group_fails():
    text = cells_text().replace("X13 vdd outp vss rppd", "X13 vdd xvi_fp vss rppd")
    with pytest.raises(contributors.ContributorError, match="X13 .* falls in no group"):
        groups(text)


def test_device_in_two_groups_fails():
    text = cells_text().replace("X7 xvi_tp0 trim0 xvi_tn0", "X7 xvi_tp0 steer0 xvi_tn0")
    with pytest.raises(contributors.ContributorError, match="X7 .* falls in the groups trim, dac"):
        groups(text)


def test_kit_device_in_a_cell_without_groups_fails():
    text = cells_text().replace("xc_a a vss cparasitic c=8f", "xc_a a vss cap_cmim w=5u l=5u")
    with pytest.raises(contributors.ContributorError, match="xc_a .* in wires, which has no group"):
        groups(text)


def test_unknown_group_fails():
    with pytest.raises(contributors.ContributorError, match="no group quad"):
        contributors.chosen_groups("followers+quad")
    assert contributors.chosen_groups("followers+quads") == {"followers", "quads"}
    assert contributors.chosen_groups("none") == set()
    assert contributors.chosen_groups("all") == set(contributors.GROUPS)


# ------------------------------------------------------------------------------
# Lines that are not read
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line, message", [
    ("M1 outp ip vss vss nmos", "unparsed line"),
    ("Q1 outp ip vss npn", "unparsed line"),
    (".include other.spice", "unparsed line"),
    ("xnew outp ip mystery w=1u", "neither a kit device nor a subcircuit"),
    ("xshort outp npn13g2 nx=1", "npn13g2 with 1 nodes"),
])
def test_unparsed_line_fails(line, message):
    text = cells_text().replace("Cw0 in ip 3.86918e-15", line)
    with pytest.raises(contributors.ContributorError, match=message):
        read(text)


def test_line_outside_a_subcircuit_fails():
    with pytest.raises(contributors.ContributorError, match="outside any subcircuit"):
        read(cells_text() + "X99 a b vss rppd w=1u l=1u\n")


def test_open_subcircuit_fails():
    with pytest.raises(contributors.ContributorError, match="no .ends"):
        read(cells_text().replace(".ends sg13g2_inv_1", ""))


# ------------------------------------------------------------------------------
# Rewriting
# ------------------------------------------------------------------------------
def test_every_group_leaves_the_netlist_as_it_is():
    cells = read()
    assert rewritten(set(contributors.GROUPS)) == "\n".join(cells.lines) + "\n"


def test_chosen_group_keeps_its_lines():
    text = rewritten({"quads"})
    assert element(text, "Xvi_xq1") == "Xvi_xq1 outn sip xvi_xp vss npn13g2 nx=4".split()
    assert not following(text, "Xvi_xq1")[0].endswith("_twin")


def test_device_without_mismatch_is_followed_by_its_twin():
    text = rewritten({"quads"})
    assert element(text, "Xvi_xqfp")[-1] == "mm_ok=0"
    assert following(text, "Xvi_xqfp") == "Xvi_xqfp_twin vss vss vss vss npn13g2 nx=1 mm_ok=1".split()
    assert following(text, "XN0")[:5] == "XN0_twin VSS VSS VSS VSS".split()
    assert following(text, "XN0")[-1] == "mm_ok=1"


def test_existing_mm_ok_is_replaced():
    text = rewritten(set())
    assert element(text, "X12").count("mm_ok=1") == 0
    assert following(text, "X12") == "X12_twin vss vss vss rppd l=0.5u w=22.3u b=0 mm_ok=1".split()


def test_resistor_without_mismatch_takes_the_nominal_model():
    text = rewritten({"quads"})
    assert element(text, "X1") == "X1 xvi_tp0 xvi_ep vss rppd_nominal l=0.69u w=3u b=0".split()
    assert following(text, "X1") == "X1_twin vss vss vss rppd l=0.69u w=3u b=0 mm_ok=1".split()
    assert element(text, "xrb_p")[4] == "rppd_nominal"
    assert text.count(".subckt rppd_nominal 1 2 bn") == 1
    assert "R1 1 2 r='260*l/weff'" in text and ".subckt rsil" not in text


def test_no_nominal_model_without_a_resistor_to_change():
    text = rewritten({"filter_resistors", "trim", "degeneration", "loads", "collector_feed", "bias"})
    assert "rppd_nominal" not in text


def test_twin_name_taken_fails():
    text = cells_text().replace("Cw1 outp vss 1.2e-15", "X2_twin vdd outp vss rppd w=1u l=1u")
    with pytest.raises(contributors.ContributorError, match="twin name X2_twin is taken"):
        rewritten({"quads"}, text)


def test_kit_rppd_keeps_the_kit_model():
    cells = read()
    text = contributors.rewrite(cells, contributors.classify(cells), {"quads"}, None, kit_rppd=True)
    assert element(text, "X1")[-1] == "mm_ok=0" and element(text, "X1")[4] == "rppd"
    assert "rppd_nominal" not in text


def test_missing_nominal_library_fails(tmp_path):
    with pytest.raises(contributors.ContributorError, match="resistors_mod.lib is not there"):
        rewritten({"quads"}, models=tmp_path)


# ------------------------------------------------------------------------------
# Header of a sample
# ------------------------------------------------------------------------------
def test_sample_header_has_mismatch_and_its_seed():
    text = contributors.sample_header((CASES / "contributors_header.spice").read_text(), 11)
    assert text.splitlines()[0] == "* slow sample 11"
    assert re.findall(r"(?m)^\.lib \S+ (\w+)$", text) == [
        "mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]
    assert ".option seed=11 method=gear" in text.splitlines()
    assert contributors.models_folder(text) == pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")


def test_header_without_seed_fails():
    text = (CASES / "contributors_header.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(contributors.ContributorError, match="seed 0 times"):
        contributors.sample_header(text, 11)


def test_header_without_a_library_fails():
    text = re.sub(r"(?m)^.*cornerHBT.*\n", "", (CASES / "contributors_header.spice").read_text())
    with pytest.raises(contributors.ContributorError, match="lacks cornerHBT.lib"):
        contributors.sample_header(text, 11)


# ------------------------------------------------------------------------------
# Draws in ngspice with the kit
# ------------------------------------------------------------------------------
PORTS = {"fp": 1.6, "fn": 1.6, "epi": 1.6, "epq": 1.0, "enq": 1.0, "tailq": 0.0, "eni": 1.0, "tn0": 0.0,
         "outp": 1.5, "g0": 1.0, "ndac": 0.9}
MEASURED = {"Xa": "fp", "Xb": "epq", "Xc": "epi", "Xd": "tn0", "Xe": "outp", "Xg": "g0", "Xh": "fn", "Xi": "enq"}


def kit_header(mismatch):
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}
    lines = ["* typical", *(f".lib {models}/corner{kind}.lib {section}" for kind, section in sections.items()),
             ".option seed=1 reltol=1e-6", ".temp 27"]
    text = "\n".join(lines) + "\n"
    return (contributors.sample_header(text, 7) if mismatch else text), models


def simulate_draws(tmp_path, name, chosen, mismatch=True, kit_rppd=False):
    header, models = kit_header(mismatch)
    cells = contributors.read_cells((CASES / "contributors_draws.spice").read_text())
    text = contributors.rewrite(cells, contributors.classify(cells), chosen, models, kit_rppd)
    sources = [f"v{port} {port} 0 {level}" for port, level in PORTS.items()]
    deck = "\n".join([
        "* contributor draws", header, text,
        "xdut 0 vdd fp fn epi epq enq tailq eni tn0 outp vcf g0 ndac core",
        "vvdd vdd 0 2.5", "vvcf vcf 0 dc 0 ac 1", *sources,
        ".control", "set numdgt=10", "op", *(f"print i(v{port})" for port in MEASURED.values()),
        "ac lin 1 1g 1g", "print abs(i(vvcf))", ".endc", ".end", ""])
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env,
                         timeout=120)
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", run.stdout))
    found = {device: float(values[f"i(v{port})"]) for device, port in MEASURED.items() if f"i(v{port})" in values}
    if "abs(i(vvcf))" in values:
        found["Xf"] = float(values["abs(i(vvcf))"])
    assert len(found) == len(MEASURED) + 1, run.stdout[-2000:] + run.stderr[-2000:]
    return found


def test_twins_keep_the_draws_of_the_chosen_group(tmp_path):
    full = simulate_draws(tmp_path, "full", set(contributors.GROUPS))
    plain = simulate_draws(tmp_path, "plain", set(contributors.GROUPS), mismatch=False)
    alone = simulate_draws(tmp_path, "degeneration", {"degeneration", "collector_feed"})
    none = simulate_draws(tmp_path, "none", set())
    for device, value in full.items():
        assert value != pytest.approx(plain[device], rel=1e-5), device
        kept = device in ("Xb", "Xi", "Xf")
        assert alone[device] == pytest.approx(full[device] if kept else plain[device], rel=1e-6), device
        assert none[device] == pytest.approx(plain[device], rel=1e-6), device


def test_kit_rppd_without_mismatch_is_off_nominal(tmp_path):
    kit = simulate_draws(tmp_path, "kit", {"followers"}, kit_rppd=True)
    plain = simulate_draws(tmp_path, "plain", set(contributors.GROUPS), mismatch=False)
    for device in ("Xb", "Xd", "Xe", "Xi"):
        assert kit[device] != pytest.approx(plain[device], rel=1e-3), device
    assert kit["Xg"] == pytest.approx(plain["Xg"], rel=1e-6)
    assert kit["Xb"] == pytest.approx(kit["Xi"], rel=1e-6)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def write_run(root, name, trim_code, state, rms, corner="slow"):
    folder = root / name / "spec" / "states_block" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"trim_code = {trim_code}\nstate04_phase_error_deg = {state}\n"
                                        f"rms_phase_error_deg = {rms}\n")


def runs(tmp_path, none_rms=3.8):
    write_run(tmp_path, "nominal", -3, -1.3, 3.8)
    write_run(tmp_path, "seed11_all", -13, -6.2, 7.4)
    write_run(tmp_path, "seed11_none", -3, -1.3, none_rms)
    write_run(tmp_path, "seed11_quads", -9, -4.0, 5.5)
    write_run(tmp_path, "seed11_trim", -4, -1.5, 3.9)
    write_run(tmp_path, "seed22_all", 1, 0.5, 4.2)
    write_run(tmp_path, "seed22_quads", 0, 0.1, 4.0)
    (tmp_path / "commit").write_text("3ce7c9d\n")
    (tmp_path / "nominal.cpu").write_text("50.0 1.0\n")
    (tmp_path / "seed11_all.cpu").write_text("Command exited with non-zero status 1\n40.0 2.0\n")


def list_tables(text):
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:]])
        elif rows is not None and line.startswith("     - "):
            rows[-1].append(line[7:])
    return tables


def test_table_names_commit_corner_and_samples(tmp_path):
    runs(tmp_path)
    out = tmp_path / "contributors.rst"
    contributors.write_table(tmp_path, "slow", out)
    text = out.read_text()
    assert text.splitlines()[1] == ".. contributors.rst   mismatch share of each device group"
    flat = " ".join(text.split())
    assert "at the slow corner for samples 11 and 22, on commit 3ce7c9d: 7 runs in 1.6 CPU-minutes" in flat
    assert "sample 11 gives exactly the figures of the run without mismatch" in flat
    groups, trim_codes, state, rms, ranked = list_tables(text)
    assert trim_codes[0] == ["Mismatch in", "Sample 11", "Sample 22"]
    assert ["quads", "-9", "0"] in trim_codes and ["trim", "-4", "not run"] in trim_codes
    assert trim_codes[-1] == ["no mismatch", "-3", "-3"]
    assert ["quads", "5.50", "4.00"] in rms
    assert [row[0] for row in ranked[1:]] == ["quads", "trim"]
    assert "The RMS phase error is moved most by quads, and the trim code by quads. Every other group" in flat


def test_sum_of_shifts_when_every_group_ran(tmp_path):
    runs(tmp_path)
    write_run(tmp_path, "seed22_trim", -2, -1.0, 3.0)
    out = tmp_path / "contributors.rst"
    contributors.write_table(tmp_path, "slow", out)
    trim_codes = list_tables(out.read_text())[1]
    assert trim_codes[-1] == ["sum of the group shifts", "-10", "1"]


def test_kit_offset_run_has_its_section(tmp_path):
    runs(tmp_path)
    write_run(tmp_path, "kit_rppd", -4, -2.2, 4.28)
    (tmp_path / "kit_rppd.commit").write_text("9abc123\n")
    out = tmp_path / "contributors.rst"
    contributors.write_table(tmp_path, "slow", out)
    flat = " ".join(out.read_text().split())
    assert "7. Offset of the kit's rppd" in out.read_text()
    assert "on commit 3ce7c9d, and the run of section 7 on commit 9abc123: 8 runs" in flat
    assert "random draw. It trims at code -4 with -2.20 deg in state 0100 and 4.28 deg" in flat
    assert "against -3, -1.30 deg and 3.80 deg without mismatch" in flat


def test_runs_of_another_commit_fail(tmp_path):
    runs(tmp_path)
    (tmp_path / "seed11_quads.commit").write_text("3ce7c9d-dirty\n")
    with pytest.raises(contributors.ContributorError, match="seed11_quads.commit names commit 3ce7c9d with"):
        contributors.write_table(tmp_path, "slow", tmp_path / "out.rst")


def test_run_with_no_group_must_match_the_run_without_mismatch(tmp_path):
    runs(tmp_path, none_rms=3.9)
    with pytest.raises(contributors.ContributorError, match="sample 11 with no group mismatched"):
        contributors.write_table(tmp_path, "slow", tmp_path / "out.rst")


def test_missing_figure_fails(tmp_path):
    runs(tmp_path)
    path = tmp_path / "seed22_quads" / "spec" / "states_block" / "slow" / "command.log"
    path.write_text("trim_code = 0\n")
    with pytest.raises(contributors.ContributorError, match="prints no state04_phase_error_deg"):
        contributors.write_table(tmp_path, "slow", tmp_path / "out.rst")


def test_unknown_run_folder_fails(tmp_path):
    runs(tmp_path)
    write_run(tmp_path, "seed11_everything", 0, 0, 0)
    with pytest.raises(contributors.ContributorError, match="no run of the form"):
        contributors.write_table(tmp_path, "slow", tmp_path / "out.rst")
