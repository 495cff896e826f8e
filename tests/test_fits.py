"""Tests of the bench post scripts on the generated cases in tests/cases/ (known answers) and on
missing and garbled inputs, which must exit non-zero."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(CASES))
sys.dont_write_bytecode = True      # no __pycache__ among the cases
import make_cases  # noqa: E402

FILTER_ARGS = ["--t-out", "95e-9", "--t-in", "45e-9", "--offset-window", "1e-6", "4.5e-6",
               "--fit-window", "6e-6", "14e-6", "--vdc", "0.2"]
SETTLE_ARGS = ["--t-edge", "50e-9", "--t-final", "95e-9", "--window", "0.2e-6", "0.68e-6",
               "--step-fs", "0.16", "--folds", "foldp", "foldn",
               "--boosters", "nb1p", "nb1n", "pb1p", "pb1n"]
LOOP_ARGS = ["--pair", "main_t1", "loop_main_t1.txt", "--pair", "main_t2", "loop_main_t2.txt",
             "--pair", "cm_t1", "loop_cm.txt", "--group", "main=pm_main_deg",
             "--group", "cm=pm_cm_deg"]


def run(script, folder, args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(REPO / "benches" / script), *args],
                          capture_output=True, text=True, env=env, timeout=60, cwd=REPO)


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    out = {}
    for line in proc.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a 'name = number' line: {line!r}"
        assert name not in out, f"{name} printed twice"
        out[name] = float(value)
    return out


def test_cases_are_the_generators_output(tmp_path):
    make_cases.main(tmp_path)
    made = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    assert made
    for rel in made:
        assert (tmp_path / rel).read_bytes() == (CASES / rel).read_bytes(), rel


def test_filter_fit_known_answer():
    got = figures(run("filter_fit.py", CASES / "filter_fit", FILTER_ARGS))
    want = make_cases.KNOWN["filter_fit"]
    assert set(got) == set(want)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=1e-4), name


def test_filter_fit_wrong_vdc_fails():
    args = FILTER_ARGS[:-1] + ["0.4"]            # the DC window holds 0.2 V, not 0.4 V
    assert run("filter_fit.py", CASES / "filter_fit", args).returncode != 0


def test_filter_fit_window_without_tones_fails():
    args = FILTER_ARGS.copy()
    i, j = args.index("--offset-window"), args.index("--fit-window")
    args[i + 1:i + 3], args[j + 1:j + 3] = ["0.2e-6", "0.9e-6"], ["1e-6", "4.5e-6"]
    assert run("filter_fit.py", CASES / "filter_fit", args).returncode != 0


def test_filter_fit_offset_window_with_input_fails():
    args = FILTER_ARGS.copy()
    i = args.index("--offset-window")
    args[i + 1:i + 3] = ["1e-6", "6e-6"]             # the stimulus starts at 5 us
    assert run("filter_fit.py", CASES / "filter_fit", args).returncode != 0


def test_filter_fit_windows_out_of_order_fail():
    args = FILTER_ARGS.copy()
    i, j = args.index("--offset-window"), args.index("--fit-window")
    args[i + 1:i + 3], args[j + 1:j + 3] = args[j + 1:j + 3], args[i + 1:i + 3]
    assert run("filter_fit.py", CASES / "filter_fit", args).returncode != 0


@pytest.mark.parametrize("case", ["settle_fit", "settle_fit_reordered"])
def test_settle_fit_known_answer(case):
    got = figures(run("settle_fit.py", CASES / case, SETTLE_ARGS))
    want = dict(make_cases.KNOWN["settle_fit"])
    if case == "settle_fit_reordered":              # the worst period moved to the first edge
        want["worst_edge_us"] = 0.25
    assert set(got) == set(want)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_settle_fit_fold_drop_bound():
    # the judged dip: 0.90 to 0.70 V, a 200 mV fall
    ok = figures(run("settle_fit.py", CASES / "settle_fit", SETTLE_ARGS + ["--fold-drop-max-mv", "250"]))
    assert ok["fold_drop_mv"] == pytest.approx(200.0, abs=0.01)
    bad = run("settle_fit.py", CASES / "settle_fit", SETTLE_ARGS + ["--fold-drop-max-mv", "150"])
    assert bad.returncode != 0 and not bad.stdout.strip() and "runs dry" in bad.stderr


@pytest.mark.parametrize("change", [
    ("--window", ["0.7e-6", "0.88e-6"]),            # periods 7 and 8: no full-scale step
    ("--window", ["0.06e-6", "0.14e-6"]),           # no edge in the window
    ("--window", ["0.2e-6", "1.2e-6"]),             # periods past the record's end
    ("--t-edge", ["95e-9"]),                        # edge and final swapped
    ("--t-final", ["50e-9"]),
])
def test_settle_fit_wrong_input_fails(change):
    args = SETTLE_ARGS.copy()
    flag, values = change
    i = args.index(flag)
    args[i + 1:i + 1 + len(values)] = values
    assert run("settle_fit.py", CASES / "settle_fit", args).returncode != 0


def test_loop_fit_known_answer():
    got = figures(run("loop_fit.py", CASES / "loop_fit", LOOP_ARGS))
    known = make_cases.KNOWN["loop_fit"]
    for name, case in (("main_t1", "main_t1"), ("main_t2", "main_t2"), ("cm_t1", "cm")):
        pm, fu = known[case]
        assert got[f"pm_{name}_deg"] == pytest.approx(pm, abs=0.05)
        assert got[f"fu_{name}_hz"] == pytest.approx(fu, rel=2e-3)
    # the worst of main_t1 (90 deg) and main_t2 (55.6 deg), given in either order
    assert got["pm_main_deg"] == pytest.approx(known["main_t2"][0], abs=0.05)
    assert got["pm_cm_deg"] == pytest.approx(known["cm"][0], abs=0.05)
    swapped = ["--pair", "main_t2", "loop_main_t2.txt", "--pair", "main_t1", "loop_main_t1.txt",
               "--group", "main=pm_main_deg"]
    got2 = figures(run("loop_fit.py", CASES / "loop_fit", swapped))
    assert got2["pm_main_deg"] == got["pm_main_deg"]


@pytest.mark.parametrize("args", [
    ["--pair", "main", "loop_wrong_sign.txt"],
    ["--pair", "cm", "loop_garbled.txt"],
    ["--pair", "main_t1", "loop_main_t1.txt", "--group", "boost=pm_boost_deg"],
    ["--pair", "main_t1", "loop_main_t1.txt", "--pair", "main_t1", "loop_main_t2.txt"],
])
def test_loop_fit_bad_inputs_fail(args):
    assert run("loop_fit.py", CASES / "loop_fit", args).returncode != 0


@pytest.mark.parametrize("script,args,garbled", [
    ("filter_fit.py", FILTER_ARGS, "filter_fit_garbled"),
    ("settle_fit.py", SETTLE_ARGS, "settle_fit_garbled"),
    ("loop_fit.py", ["--pair", "main", "loop_main_t1.txt"], None),
])
def test_missing_and_garbled_files_fail(tmp_path, script, args, garbled):
    proc = run(script, tmp_path, args)                           # empty folder: file missing
    assert proc.returncode != 0 and not proc.stdout.strip()
    if garbled:
        assert run(script, CASES / garbled, args).returncode != 0


def write_loop(path, f, T):
    rows = [f"{x:.9e} {t.real:.9e} {x:.9e} {t.imag:.9e}" for x, t in zip(f, T)]
    path.write_text("\n".join(rows) + "\n", encoding="utf-8")


def test_loop_fit_band_joins_its_group(tmp_path):
    f = np.logspace(1, 9, 2001)
    s = 1j * f
    band = 10 * s / (s + 1e3) * 1e6 / (s + 1e6) * np.exp(-1j * np.radians(150))
    write_loop(tmp_path / "band.txt", f, band)
    write_loop(tmp_path / "low.txt", f, 0.05 * band)
    (tmp_path / "cm.txt").write_text((CASES / "loop_fit" / "loop_cm.txt").read_text())
    args = ["--pair", "cm_a", "cm.txt", "--band", "cm_b", "band.txt", "--band", "cm_c", "low.txt",
            "--group", "cm=pm_cm_deg"]
    got = figures(run("loop_fit.py", tmp_path, args))
    # crossings at 114.26 and 54.26 deg: the least joins the group
    assert got["pm_cm_b_deg"] == pytest.approx(54.26, abs=0.2)
    assert got["pm_cm_deg"] == pytest.approx(min(54.26, got["pm_cm_a_deg"]), abs=0.2)
    assert got["tpeak_cm_c"] == pytest.approx(0.05 * 10 * 0.999, rel=0.01)
    assert "pm_cm_c_deg" not in got
