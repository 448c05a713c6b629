# ==============================================================================
# test_sink_margin.py   DAC unit saturation margin of the stack bench
# ==============================================================================
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BLOCKS = ROOT / "benches" / "blocks"


class MarginMissing(Exception):
    pass


def margin_mv(tmp_path, drains=(0.5, 0.5, 0.5), replace=None):
    deck = (CASES / "sink_margin_units.sp").read_text()
    deck = deck.replace(".param vd0=0.5 vd1=0.5 vd2=0.5",
                        ".param vd0={} vd1={} vd2={}".format(*drains))
    if replace:
        assert replace[0] in deck
        deck = deck.replace(*replace)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "sink_margin.ctl").write_text((BLOCKS / "sink_margin.ctl").read_text())
    models = subprocess.run([str(BLOCKS / "models.sh"), "typical"], capture_output=True, text=True, check=True)
    (tmp_path / "models.spice").write_text(models.stdout)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=env, timeout=120)
    found = re.findall(r"^sink_margin_mv = (\S+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise MarginMissing(run.stdout[-2000:] + run.stderr[-2000:])
    return float(found[0])


def test_margin_follows_the_drain(tmp_path):
    high = margin_mv(tmp_path, (0.5, 0.5, 0.5))
    low = margin_mv(tmp_path, (0.4, 0.4, 0.4))
    assert 150 < high < 350
    assert high - low == pytest.approx(100, abs=5)


def test_unit_in_triode_has_negative_margin(tmp_path):
    assert margin_mv(tmp_path, (0.5, 0.1, 0.5)) < -50


@pytest.mark.parametrize("drains", [(0.3, 0.5, 0.6), (0.6, 0.3, 0.5), (0.5, 0.6, 0.3)])
def test_least_margin_is_taken_in_any_group(tmp_path, drains):
    all_high = margin_mv(tmp_path, (0.5, 0.5, 0.5))
    least = margin_mv(tmp_path, drains)
    assert all_high - least == pytest.approx(200, abs=10)


def test_missing_unit_leaves_no_figure(tmp_path):
    line = "xu15 g1 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u"
    with pytest.raises(MarginMissing):
        margin_mv(tmp_path, replace=(line, ""))


def test_unit_of_another_kind_leaves_no_figure(tmp_path):
    line = "xu41 g2 ndac vss vss sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u"
    with pytest.raises(MarginMissing):
        margin_mv(tmp_path, replace=(line, "xu41 g2 vss vss rppd w=2u l=10u b=0"))
