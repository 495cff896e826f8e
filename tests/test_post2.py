"""Tests of the post scripts startup_fit, noise_share and loop_fit's ratio figures, on the
generated cases in tests/cases/ (known answers) and on missing, garbled and mismatched inputs,
which must exit non-zero with nothing on stdout."""

import math
import sys
from pathlib import Path

import pytest

from test_fits import CASES, figures, run

sys.path.insert(0, str(CASES))
sys.dont_write_bytecode = True      # no __pycache__ among the cases
import make_cases  # noqa: E402

STARTUP = CASES / "startup_fit"
NOISE = CASES / "noise_share"
LOOP = CASES / "loop_fit"


def fails(script, folder, args):
    proc = run(script, folder, args)
    assert proc.returncode != 0, proc.stdout
    assert not proc.stdout.strip(), proc.stdout
    assert proc.stderr.strip()


def close(got, want, tol):
    assert set(got) == set(want)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=tol), name


# ---- startup_fit ----

ST_ARGS = ["--t-phase", "95e-9", "--band-mv", "2"]
COLS = ["--names", "rise", "fall", "glitch"]
SWAPPED = ["--file", "startup_swapped.txt", "--names", "glitch", "fall", "rise"]


def test_startup_known_answer_both_column_orders():
    known = make_cases.KNOWN["startup_fit"]
    assert known["t_rise_us"] == pytest.approx(3.295)          # tau ln 600 = 3.198 us, next sample
    want = dict(known, t_ready_us=known["t_glitch_us"])
    for cols in (COLS, SWAPPED):                                # the largest last, then first
        close(figures(run("startup_fit.py", STARTUP, cols + ST_ARGS + ["--band", "rise=1"])),
              want, 1e-6)


def test_startup_band_override_and_start_inside_band():
    # glitch (3 mV) inside a 5 mV band from its first sample: time 0; rise now sets t_ready
    # (the largest first in one order, last in the other)
    known = make_cases.KNOWN["startup_fit"]
    want = dict(known, t_glitch_us=0.0, t_ready_us=known["t_rise_us"])
    for cols in (COLS, SWAPPED):
        args = cols + ST_ARGS + ["--band", "rise=1", "--band", "glitch=5"]
        close(figures(run("startup_fit.py", STARTUP, args)), want, 1e-6)


def test_startup_default_band_applies_without_override():
    got = figures(run("startup_fit.py", STARTUP, COLS + ST_ARGS))
    tau, v, phase, period = make_cases.ST_TAU, make_cases.ST_RISE_V, 95e-9, 100e-9
    want = math.ceil((tau * math.log(v / 2e-3) - phase) / period) * period + phase   # 2.895 us
    assert got["t_rise_us"] == pytest.approx(want * 1e6, abs=1e-6)
    assert got["t_rise_us"] == pytest.approx(2.895, abs=1e-6)


def test_startup_t_end_cuts_the_record():
    # ending at 4.1 us the glitch's last sample alone is high: not settled, a failure
    fails("startup_fit.py", STARTUP, COLS + ST_ARGS + ["--t-end", "4.1e-6"])
    # ending at 4.2 us its last two samples are high: that is its final level, from 4.095 us
    got = figures(run("startup_fit.py", STARTUP, COLS + ST_ARGS + ["--t-end", "4.2e-6"]))
    assert got["t_glitch_us"] == pytest.approx(4.095, abs=1e-6)
    # ending at 3.9 us, before the glitch: it is inside its band from the start
    got = figures(run("startup_fit.py", STARTUP, COLS + ST_ARGS + ["--t-end", "3.9e-6"]))
    assert got["t_glitch_us"] == 0.0 and got["t_fall_us"] == pytest.approx(3.095, abs=1e-6)


@pytest.mark.parametrize("args", [
    ["--names", "rise", "fall"] + ST_ARGS,                       # 2 names, 3 vectors
    ["--names", "rise", "fall", "glitch", "more"] + ST_ARGS,     # 4 names, 3 vectors
    ["--names", "rise", "fall", "rise"] + ST_ARGS,               # a name twice
    ["--names", "rise", "fall", "ready"] + ST_ARGS,              # would print t_ready_us twice
    COLS + ["--t-phase", "95e-9", "--band-mv", "0"],             # band <= 0
    COLS + ST_ARGS + ["--band", "fall=-1"],
    COLS + ST_ARGS + ["--band", "nosuch=1"],                     # not one of --names
    COLS + ST_ARGS + ["--band", "fall=1", "--band", "fall=3"],
    COLS + ST_ARGS + ["--t-end", "0.9e-6"],                      # 9 samples
    COLS + ST_ARGS + ["--t-end", "9e-6"],                        # past the record
    COLS + ["--t-phase", "120e-9"],                              # outside one period
    COLS + ST_ARGS + ["--file", "startup_garbled.txt"],
    COLS + ST_ARGS + ["--file", "startup_nan.txt"],
])
def test_startup_bad_inputs_fail(args):
    fails("startup_fit.py", STARTUP, args)


READY = ["--file", "startup_ready.txt", "--names", "rise", "fall", "glitch", "rdy",
         "--ready", "rdy", "--vdd", "1.2"] + ST_ARGS


def test_startup_ready_pin_after_settling():
    # ready's last low sample at 4.98 us, 1.2 V at 5.0 us: through 0.6 V at 4.99 us, after the
    # glitch settles (4.395 us); the pin is no settling signal (no t_rdy_us)
    known = make_cases.KNOWN["startup_fit"]
    want = dict(known, t_ready_us=known["t_glitch_us"], t_ready_pin_us=4.99)
    close(figures(run("startup_fit.py", STARTUP, READY + ["--band", "rise=1"])), want, 1e-6)


@pytest.mark.parametrize("args", [
    ["--file", "startup_ready_early.txt"] + READY[2:],       # rises at 4.19 us, before 4.395
    ["--file", "startup_ready_drop.txt"] + READY[2:],        # falls back at 6 us
    READY[:-len(ST_ARGS)] + ["--t-end", "4.9e-6"] + ST_ARGS,  # not risen by the record's end
    READY[:8] + ["--ready", "glitch", "--vdd", "1.2"] + ST_ARGS,  # high from the start
    READY[:8] + ["--ready", "nosuch", "--vdd", "1.2"] + ST_ARGS,  # not one of --names
    READY[:10] + ST_ARGS,                                    # --ready without --vdd
])
def test_startup_ready_pin_fails(args):
    fails("startup_fit.py", STARTUP, args)


def test_startup_ready_rise_is_a_rise():
    # a falling edge is no rise; a record sampled once each side interpolates between them
    import importlib.util
    bench = Path(__file__).resolve().parent.parent / "benches"
    sys.path.insert(0, str(bench))
    spec = importlib.util.spec_from_file_location("startup_fit_mod", bench / "startup_fit.py")
    startup_fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(startup_fit)
    assert startup_fit.ready_rise([0, 1, 2, 3], [0, 0.3, 0.9, 1.2], 1.2) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        startup_fit.ready_rise([0, 1, 2, 3], [1.2, 0.9, 0.3, 0.0], 1.2)
    with pytest.raises(ValueError):
        startup_fit.ready_rise([0, 1], [0.0, float("nan")], 1.2)
    # during the supply ramp (vdd 0 at t = 0) a picovolt of ready is 'high'; from the time the
    # supply is valid it is judged low, then rising
    t, vdd, y = [0, 1, 2, 3, 4], [0.0, 1.2, 1.2, 1.2, 1.2], [1e-12, 0.0, 0.0, 0.9, 1.2]
    with pytest.raises(ValueError):
        startup_fit.ready_rise(t, y, vdd)
    assert startup_fit.ready_rise(t, y, vdd, t_valid=1) == pytest.approx(2 + 0.6 / 0.9)
    with pytest.raises(ValueError):                 # high once the supply is valid
        startup_fit.ready_rise(t, [0, 1.2, 1.2, 1.2, 1.2], vdd, t_valid=1)


def test_startup_missing_file_fails(tmp_path):
    fails("startup_fit.py", tmp_path, COLS + ST_ARGS)


# ---- noise_share ----

def noise_want(freq, names):
    *shares, vn = make_cases.KNOWN["noise_share"][freq]
    return dict({f"share_{n}_pct": s for n, s in zip(names, shares)}, vn_in_nv=vn)


GROUPS = ["--group", r"pair=\.xm1\.", "--group", "load=lv_pmos"]


def test_noise_known_answer():
    got = figures(run("noise_share.py", NOISE, ["--file", "noise.txt"] + GROUPS))
    want = noise_want(1e6, ["pair", "load", "other"])
    assert want["share_pair_pct"] == pytest.approx(100 * 144 / 169)   # 12, 4, 3 of 13 nV/rtHz
    assert want["vn_in_nv"] == pytest.approx(6.5)
    close(got, want, 1e-3)


@pytest.mark.parametrize("freq,want_freq", [("1e6", 1e6), ("1.009e6", 1e6), ("0.995e5", 1e5)])
def test_noise_nearest_frequency(freq, want_freq):
    got = figures(run("noise_share.py", NOISE, ["--file", "noise.txt", "--freq", freq] + GROUPS))
    close(got, noise_want(want_freq, ["pair", "load", "other"]), 1e-3)


def test_noise_first_matching_group_wins():
    # 'nsg13' finds both MOS devices; 'lv_pmos' only the PMOS
    first = ["--file", "noise.txt", "--group", "mos=nsg13", "--group", "load=lv_pmos"]
    got = figures(run("noise_share.py", NOISE, first))
    close(got, {"share_mos_pct": 100 * 160 / 169, "share_load_pct": 0.0,
                "share_other_pct": 100 * 9 / 169, "vn_in_nv": 6.5}, 1e-3)
    second = ["--file", "noise.txt", "--group", "load=lv_pmos", "--group", "mos=nsg13"]
    got = figures(run("noise_share.py", NOISE, second))
    close(got, {"share_load_pct": 100 * 16 / 169, "share_mos_pct": 100 * 144 / 169,
                "share_other_pct": 100 * 9 / 169, "vn_in_nv": 6.5}, 1e-3)


def test_noise_group_regex_sees_the_device_name():
    # the expression is searched in the device's name, without the 'onoise_' prefix
    got = figures(run("noise_share.py", NOISE, ["--file", "noise.txt", "--group", r"res=^r\."]))
    close(got, {"share_res_pct": 100 * 9 / 169, "share_other_pct": 100 * 160 / 169,
                "vn_in_nv": 6.5}, 1e-3)


def test_noise_input_referred_part():
    args = ["--file", "noise.txt", "--vn", r"vn_ota=x1\.xm", "--vn", "vn_r=r1$"]
    got = figures(run("noise_share.py", NOISE, args))
    close(got, {"share_other_pct": 100.0, "vn_in_nv": 6.5,
                "vn_ota": math.sqrt(144 + 16) / 2, "vn_r": 1.5}, 1e-3)


def test_noise_example_form():
    # ngspice's own form: a repeated component name, a 'tot' vector, no subcircuit in the names
    got = figures(run("noise_share.py", NOISE, ["--file", "noise_example.txt",
                                                "--group", "mos=nmos"]))
    close(got, make_cases.KNOWN["noise_example"], 1e-3)


@pytest.mark.parametrize("args", [
    ["--file", "noise_short.txt"],                 # a value line missing
    ["--file", "noise_header.txt"],                # garbled variable count
    ["--file", "noise_text.txt"],                  # a non-numeric value
    ["--file", "noise_complex.txt"],               # complex data
    ["--file", "noise_no_inoise.txt"],             # inoise_spectrum missing
    ["--file", "noise_unbalanced.txt"],            # totals 13.4 against onoise 13
    ["--file", "noise_no_devices.txt"],            # run without points per summary
    ["--file", "noise.txt", "--freq", "1.02e6"],   # no point within 1 %
    ["--file", "noise.txt", "--freq", "5e5"],
    ["--file", "noise.txt", "--group", "typo=xm9"],         # finds no device
    ["--file", "noise.txt", "--group", "bad=xm("],          # not a regular expression
    ["--file", "noise.txt", "--group", "a=xm1", "--group", "a=xm5"],
    ["--file", "noise.txt", "--group", "other=xm1"],
    ["--file", "noise.txt", "--group", "noregex"],
    ["--file", "noise.txt", "--vn", "vn_x=xm9"],
    ["--file", "noise.txt", "--vn", "vn_in_nv=xm1"],        # printed already
])
def test_noise_bad_inputs_fail(args):
    fails("noise_share.py", NOISE, args + GROUPS)


def test_noise_missing_file_fails(tmp_path):
    fails("noise_share.py", tmp_path, GROUPS)


def test_noise_totals_against_onoise():
    # r1 4.5 instead of 3 nV/rtHz: totals 13.43 against onoise 13, 6.7 % off in power
    proc = run("noise_share.py", NOISE, ["--file", "noise_unbalanced.txt"] + GROUPS)
    assert proc.returncode != 0 and "not within 1 % in power" in proc.stderr
    # at 100 kHz the same file is balanced
    got = figures(run("noise_share.py", NOISE, ["--file", "noise_unbalanced.txt", "--freq", "1e5"]
                      + GROUPS))
    close(got, noise_want(1e5, ["pair", "load", "other"]), 1e-3)


# ---- loop_fit ratios ----

BOOST = ["--pair", "boost_a", "loop_boost_a.txt", "--pair", "boost_b", "loop_boost_b.txt"]


def fu(name):
    return make_cases.KNOWN["loop_fit"][name][1]


def test_loop_ratio_both_ways_round():
    assert fu("boost_a") == pytest.approx(100e6, rel=1e-6)
    got = figures(run("loop_fit.py", LOOP, BOOST + ["--ratio", "b_over_a", "boost_b", "boost_a",
                                                    "--ratio", "a_over_b", "boost_a", "boost_b"]))
    assert got["b_over_a"] == pytest.approx(3.0, rel=1e-4)
    assert got["a_over_b"] == pytest.approx(1 / 3, rel=1e-4)
    assert got["fu_boost_b_hz"] == pytest.approx(fu("boost_b"), rel=2e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_ratio_least_wins(order):
    # boost_a / main_t1 = 2, boost_b / main_t1 = 6: the least is 2 in either order
    lines = [["--ratio", "boost_ugf_ratio", "boost_a", "main_t1"],
             ["--ratio", "boost_ugf_ratio", "boost_b", "main_t1"]]
    args = BOOST + ["--pair", "main_t1", "loop_main_t1.txt"] + lines[order[0]] + lines[order[1]]
    got = figures(run("loop_fit.py", LOOP, args))
    assert got["boost_ugf_ratio"] == pytest.approx(fu("boost_a") / fu("main_t1"), rel=1e-4)
    assert got["boost_ugf_ratio"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_ratio_fixed_file(order):
    # pole_a / fu_a = 4.5, pole_b / fu_b = 5.0: the least is 4.5 in either order
    lines = [["--ratio", "pole_ugf_ratio", "pole_a", "boost_a"],
             ["--ratio", "pole_ugf_ratio", "pole_b", "boost_b"]]
    args = BOOST + ["--fixed-file", "poles.txt"] + lines[order[0]] + lines[order[1]]
    got = figures(run("loop_fit.py", LOOP, args))
    assert got["pole_ugf_ratio"] == pytest.approx(make_cases.POLES["pole_a"] / fu("boost_a"),
                                                  rel=1e-4)
    assert got["pole_ugf_ratio"] == pytest.approx(4.5, rel=1e-4)


def test_loop_ratio_fixed_value_and_existing_figures_kept():
    args = BOOST + ["--group", "boost=pm_boost_deg", "--fixed", "pole_c=1.2e9",
                    "--ratio", "pole_ugf_ratio", "pole_c", "boost_b"]
    got = figures(run("loop_fit.py", LOOP, args))
    assert list(got) == ["pm_boost_a_deg", "fu_boost_a_hz", "pm_boost_b_deg", "fu_boost_b_hz",
                         "pm_boost_deg", "pole_ugf_ratio"]
    assert got["pole_ugf_ratio"] == pytest.approx(4.0, rel=1e-4)
    assert got["pm_boost_deg"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("extra", [
    ["--ratio", "r", "boost_a", "nosuch"],                               # unknown name
    ["--ratio", "r", "nosuch", "boost_a"],
    ["--fixed", "p=1e9", "--fixed", "p=2e9", "--ratio", "r", "p", "boost_a"],   # repeated
    ["--fixed", "boost_a=1e9", "--ratio", "r", "boost_a", "boost_b"],    # a pair name
    ["--fixed-file", "poles.txt", "--fixed", "pole_a=1e9", "--ratio", "r", "pole_a", "boost_a"],
    ["--fixed", "p=0", "--ratio", "r", "p", "boost_a"],                  # value <= 0
    ["--fixed", "p=-1e9", "--ratio", "r", "p", "boost_a"],
    ["--fixed", "p=nan", "--ratio", "r", "p", "boost_a"],
    ["--fixed", "p=1e9x", "--ratio", "r", "p", "boost_a"],
    ["--fixed", "1e9", "--ratio", "r", "boost_b", "boost_a"],            # no NAME=
    ["--fixed-file", "poles_garbled.txt", "--ratio", "r", "pole_a", "boost_a"],
    ["--fixed-file", "no_such_file.txt", "--ratio", "r", "boost_b", "boost_a"],
    ["--ratio", "fu_boost_a_hz", "boost_b", "boost_a"],                  # a figure already
    ["--ratio", "r", "boost_b"],                                         # two of three
])
def test_loop_ratio_bad_inputs_fail(extra):
    fails("loop_fit.py", LOOP, BOOST + extra)


def test_startup_off_rails_least_margin_both_orders():
    # vdd 1 V from 1 us on: rise ends at 0.6 V (0.4 V below vdd), fall sits at 0.9 then 0.3 V
    # (0.1 V below vdd), glitch at 0.45 to 0.453 V
    rails = ["--t-valid", "1e-6", "--vdd", "1.0", "--rail-mv", "50"]
    for cols in (COLS, SWAPPED):
        got = figures(run("startup_fit.py", STARTUP, cols + ST_ARGS + rails
                          + ["--off-rails", "rise", "glitch"]))
        assert got["rail_margin_mv"] == pytest.approx(400.0, abs=0.5)
        got = figures(run("startup_fit.py", STARTUP, cols + ST_ARGS + rails
                          + ["--off-rails", "glitch", "fall", "rise"]))
        assert got["rail_margin_mv"] == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("extra", [
    ["--t-valid", "1e-6", "--vdd", "1.0", "--rail-mv", "150", "--off-rails", "fall"],  # 100 mV
    ["--t-valid", "1e-6", "--vdd", "1.0", "--off-rails", "nosuch"],
    ["--vdd", "1.0", "--off-rails", "rise"],                                           # no t-valid
])
def test_startup_off_rails_fails(extra):
    fails("startup_fit.py", STARTUP, COLS + ST_ARGS + extra)


def test_startup_off_rails_supply_from_a_signal():
    # the rise signal (0.59997 V from 5 us) as the supply: glitch sits 0.15 V below it
    got = figures(run("startup_fit.py", STARTUP, COLS + ST_ARGS + [
        "--t-valid", "5e-6", "--vdd", "rise", "--off-rails", "glitch"]))
    assert got["rail_margin_mv"] == pytest.approx(150.0, abs=0.1)
