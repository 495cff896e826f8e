"""Tests of layout/rules.py on the small layouts that tests/cases/make_rule_cases.py writes."""

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
RULES = REPO / "layout" / "rules.py"
sys.path.insert(0, str(REPO / "tests" / "cases"))
import make_rule_cases as mk  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return mk.write_cases(str(tmp_path_factory.mktemp("rule_cases")))


def run(path):
    p = subprocess.run([sys.executable, str(RULES), path], capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and not name.startswith("#"):
            figures[name] = float(value)
    return p.returncode, figures, p.stdout + p.stderr


def test_clean_passes(cases):
    rc, f, out = run(cases["clean"])
    assert rc == 0, out
    assert f["violations"] == 0
    assert f["lu_b_um"] == pytest.approx(15.0, abs=0.01)
    assert f["m1_e_space_um"] == pytest.approx(0.23, abs=0.001)
    assert f["m3_e_space_um"] == pytest.approx(0.25, abs=0.001)
    assert f["m2_f_space_um"] == pytest.approx(0.61, abs=0.001)
    assert f["tm2_br_space_um"] == pytest.approx(5.1, abs=0.001)


@pytest.mark.parametrize("key", ["tie", "m1_e", "m3_e", "m2_f", "tm2_br"])
def test_one_violation_fails_and_is_named(cases, key):
    rc, f, out = run(cases[key])
    assert rc == 1, out
    assert f["violations"] == 1
    named = [l for l in out.splitlines() if l.startswith("violation ")]
    assert len(named) == 1 and named[0].startswith(f"violation {mk.RULE[key]}:"), out


def test_every_violation_named(cases):
    rc, f, out = run(cases["all"])
    assert rc == 1, out
    assert f["violations"] == len(mk.RULE)
    for rule in mk.RULE.values():
        assert f"violation {rule}:" in out
    assert f["lu_b_um"] == pytest.approx(25.0, abs=0.01)
    assert f["m1_e_space_um"] == pytest.approx(0.21, abs=0.001)


def test_worst_place_is_the_far_end(cases):
    rc, f, out = run(cases["tie"])
    # the N+ diffusion ends 25 um right of the tie's edge at x = 1
    assert f["lu_b_x_um"] > 20.0 and f["lu_b_x_um"] <= 26.0
    assert 0.0 <= f["lu_b_y_um"] <= 1.0


def test_tie_distance_is_euclidean(cases):
    rc, f, out = run(cases["diagonal"])
    assert rc == 0, out
    assert f["lu_b_um"] == pytest.approx((10 ** 2 + 12 ** 2) ** 0.5, abs=0.01)


def test_no_nplus_gives_no_tie_figure(cases):
    rc, f, out = run(cases["no_nplus"])
    assert rc == 0, out
    assert "lu_b_um" not in f
    assert "# lu_b: no n+ diffusion on the substrate" in out


@pytest.mark.parametrize("key", ["missing", "garbled", "no_psd"])
def test_unreadable_or_incomplete_fails(cases, key):
    rc, f, out = run(cases[key])
    assert rc == 2, out
    assert "error:" in out
