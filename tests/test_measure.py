"""Tests of model/measure.py on signals with known answers, and on inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "model"))
import measure as ms  # noqa: E402


def write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text, encoding="utf-8")
    return p


# ---- read_wrdata ----

def test_read_wrdata_columns_and_header(tmp_path):
    p = write(tmp_path, " time v(a) time v(b)\n"
                        " 0.000000e+00  1.0e-03  0.000000e+00 -2.0\n"
                        " 1.000000e-09  1.5e-03  1.000000e-09 -2.5\n"
                        " 2.000000e-09  3.0e-03  2.000000e-09 -4.0\n")
    d = ms.read_wrdata(p, 4)
    assert d.shape == (3, 4)
    assert d[2, 1] == 3.0e-03 and d[1, 3] == -2.5


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1 2 1 3\n2 x 2 4\n",           # non-numeric row
    "0 1 0 2\n1 2 1\n2 3 2 4\n",             # short row
    "0 1 0 2\n1 nan 1 3\n2 3 2 4\n",         # NaN
    "0 1 0 2\n",                              # one row
    "",                                       # empty
    "0 1 0 2\n1 2 1.5 3\n",                  # x columns disagree
    "t a t b\n0 1 0 2\nt a t b\n1 2 1 3\n",  # header inside the data
    "t a t b\nt a t b\n0 1 0 2\n1 2 1 3\n",  # two headers
    "0.0 a 0.0 b\n0 1 0 2\n1 2 1 3\n",       # half-numeric first row is not a header
])
def test_read_wrdata_garbled_raises(tmp_path, text):
    with pytest.raises(ValueError):
        ms.read_wrdata(write(tmp_path, text), 4)


def test_read_wrdata_missing_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ms.read_wrdata(tmp_path / "none.txt", 2)


# ---- sample ----

def test_sample_interpolates():
    t, y = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
    assert ms.sample(t, y, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])


@pytest.mark.parametrize("times", [[-0.1], [3.01], [1.0, float("nan")]])
def test_sample_outside_raises(times):
    with pytest.raises(ValueError):
        ms.sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], times)


def test_sample_unequal_lengths_raises():
    with pytest.raises(ValueError):
        ms.sample([0.0, 1.0, 3.0], [0.0, 2.0], [0.5])


# ---- sine_fit ----

def two_tones(t):
    return (0.01 + 0.30 * np.cos(2 * np.pi * 250e3 * t + 0.4)
            + 0.05 * np.cos(2 * np.pi * 500e3 * t - 2.5))


def test_sine_fit_two_tones():
    t = np.sort(np.random.default_rng(3).uniform(0, 12e-6, 300))
    dc, amp, ph = ms.sine_fit(t, two_tones(t), [250e3, 500e3])
    assert dc == pytest.approx(0.01, abs=1e-12)
    assert amp == pytest.approx([0.30, 0.05], abs=1e-12)
    assert ph == pytest.approx([0.4, -2.5], abs=1e-10)        # sign: A cos(w t + phi)


def test_sine_fit_keeps_the_order_of_freqs():
    t = np.linspace(0, 12e-6, 121)
    _, amp, ph = ms.sine_fit(t, two_tones(t), [500e3, 250e3])
    assert amp == pytest.approx([0.05, 0.30], abs=1e-12)
    assert ph == pytest.approx([-2.5, 0.4], abs=1e-10)


def test_sine_fit_bad_inputs_raise():
    t = np.linspace(0, 12e-6, 121)
    with pytest.raises(ValueError):
        ms.sine_fit(t[:5], two_tones(t[:5]), [250e3, 500e3])      # fewer than 2 k + 2
    y = two_tones(t)
    y[7] = np.nan
    with pytest.raises(ValueError):
        ms.sine_fit(t, y, [250e3, 500e3])
    with pytest.raises(ValueError):
        ms.sine_fit(t, two_tones(t)[:-1], [250e3, 500e3])
    with pytest.raises(ValueError):
        ms.sine_fit(t, two_tones(t), [250e3, 250e3])              # not separable


# ---- settling_time ----

TAU, T_EDGE = 4e-9, 100e-9


def exp_step(initial, final):
    t = np.concatenate([np.arange(0, T_EDGE, 1e-9), np.arange(T_EDGE, 300e-9, 0.02e-9)])
    y = np.where(t < T_EDGE, initial, final + (initial - final) * np.exp(-(t - T_EDGE) / TAU))
    return t, y


@pytest.mark.parametrize("initial,final", [(-0.4, 0.4), (0.4, -0.4)])
def test_settling_exponential(initial, final):
    t, y = exp_step(initial, final)
    assert ms.settling_time(t, y, T_EDGE, final, initial, 1e-3) == pytest.approx(
        TAU * math.log(1e3), rel=1e-3)
    assert ms.settling_time(t, y, T_EDGE, final, initial, 1e-4) == pytest.approx(
        TAU * math.log(1e4), rel=1e-3)


def test_settling_takes_the_last_entry():
    # enters the 1 % band at 10, leaves at 15, re-enters for good at 20 (after the edge at 2)
    t = np.array([0, 2, 10, 12, 15, 18, 20, 30], dtype=float)
    y = np.array([0, 0, 0.99, 1.0, 0.99, 0.95, 0.99, 1.0])
    assert ms.settling_time(t, y, 2.0, 1.0, 0.0, 0.01) == pytest.approx(18.0, abs=1e-9)


def test_settling_failures():
    t, y = exp_step(-0.4, 0.4)
    with pytest.raises(ValueError):                                   # still outside at the end
        ms.settling_time(t[t < 120e-9], y[t < 120e-9], T_EDGE, 0.4, -0.4, 1e-3)
    with pytest.raises(ValueError):                                   # edge outside the record
        ms.settling_time(t, y, 400e-9, 0.4, -0.4, 1e-3)
    with pytest.raises(ValueError):                                   # edge after the step
        ms.settling_time(t, y, 200e-9, 0.4, -0.4, 1e-3)
    with pytest.raises(ValueError):                                   # zero step
        ms.settling_time(t, y, T_EDGE, 0.4, 0.4, 1e-3)
    y[500] = np.nan
    with pytest.raises(ValueError):
        ms.settling_time(t, y, T_EDGE, 0.4, -0.4, 1e-3)


# ---- unity_crossing and loop_margin ----

F = 10 ** np.arange(2, 10.0001, 1 / 50)


def poles_T(a0, poles, sign=1.0):
    return sign * a0 / np.prod([1 + 1j * F / p for p in poles], axis=0)


def test_unity_crossing_exact_on_a_power_law():
    assert ms.unity_crossing(F, 3e7 / F) == pytest.approx(3e7, rel=1e-9)


def test_unity_crossing_takes_the_first():
    mag = np.where(F < 1e7, 1e6 / F, 3.0)       # falls through 1 at 1 MHz, back above at 10 MHz
    mag = np.where(F > 1e8, 1e8 / F, mag)       # and through 1 again above 100 MHz
    assert ms.unity_crossing(F, mag) == pytest.approx(1e6, rel=1e-9)


def test_loop_margin_one_pole():
    a0, fp = 1000.0, 50e3
    pm, fu = ms.loop_margin(F, poles_T(a0, [fp]))
    fu_exact = fp * math.sqrt(a0**2 - 1)
    assert fu == pytest.approx(fu_exact, rel=1e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(fu_exact / fp)), abs=0.02)  # 90.06


def exact_two_pole(a0, p1, p2):
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2)), fu


def test_loop_margin_two_pole():
    pm_exact, fu_exact = exact_two_pole(1000.0, 50e3, 60e6)          # 55.58 deg
    pm, fu = ms.loop_margin(F, poles_T(1000.0, [50e3, 60e6]))
    assert fu == pytest.approx(fu_exact, rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)


def test_loop_margin_unwraps_past_180():
    # three poles, unstable: PM is negative, not 360 minus it
    poles = [1e4, 5e5, 1e6]
    pm, fu = ms.loop_margin(F, poles_T(1000.0, poles))
    exact = 180 - sum(math.degrees(math.atan(fu / p)) for p in poles)
    assert exact < -30
    assert pm == pytest.approx(exact, abs=0.2)


def test_loop_margin_wrong_sign_raises():
    with pytest.raises(ValueError):
        ms.loop_margin(F, poles_T(1000.0, [50e3, 60e6], sign=-1.0))


def test_loop_margin_failures():
    with pytest.raises(ValueError):                      # below 1 everywhere
        ms.loop_margin(F, poles_T(0.5, [50e3]))
    with pytest.raises(ValueError):                      # never falls through 1 in the data
        ms.loop_margin(F[:100], poles_T(1e9, [1e3])[:100])
    with pytest.raises(ValueError):                      # short
        ms.loop_margin(F[:2], poles_T(1000.0, [50e3])[:2])
    T = poles_T(1000.0, [50e3])
    T[10] = np.nan
    with pytest.raises(ValueError):
        ms.loop_margin(F, T)


# ---- worst ----

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_in_every_order(values):
    assert ms.worst(values, "min") == 1.0
    assert ms.worst(values, "max") == 3.0
    assert ms.worst(reversed(values), "min") == 1.0


def test_worst_failures():
    with pytest.raises(ValueError):
        ms.worst([], "min")
    with pytest.raises(ValueError):
        ms.worst([1.0, float("nan"), 0.5], "min")
    with pytest.raises(ValueError):
        ms.worst([1.0, 2.0], "least")


# ---- crossing_margins ----

def band_loop(f, k, phase_deg):
    """|T| = k * s/(s + p1) * p2/(s + p2), a band above 1 between about p1 k and p2, times a
    fixed extra phase."""
    s = 1j * f
    return k * s / (s + 1e3) * 1e6 / (s + 1e6) * np.exp(1j * np.radians(phase_deg))


def test_crossing_margins_band_known_answer():
    f = np.logspace(1, 9, 2001)
    T = band_loop(f, 10.0, -150.0)
    pm, fc = ms.crossing_margins(f, T)
    assert len(pm) == 2
    # lower crossing near 1e3/sqrt(99): phase -150 + 90 - atan(0.1005); upper near 1e7:
    # -150 - atan(9.95), wrapped to +125.7
    lo = T[np.argmin(abs(f - fc[0]))]
    hi = T[np.argmin(abs(f - fc[1]))]
    assert fc[0] == pytest.approx(1e3 / math.sqrt(99), rel=0.01)
    assert fc[1] == pytest.approx(math.sqrt(99) * 1e6, rel=0.01)
    assert pm[0] == pytest.approx(180 - abs(np.degrees(np.angle(lo))), abs=0.5)
    assert pm[1] == pytest.approx(180 - abs(np.degrees(np.angle(hi))), abs=0.5)
    assert pm[0] == pytest.approx(180 - abs(-150 + 90 - 5.74), abs=0.2)
    assert pm[1] == pytest.approx(180 - abs(-150 - 84.26 + 360), abs=0.2)


def test_crossing_margins_unequal_in_both_orders():
    f = np.logspace(1, 9, 2001)
    a, _ = ms.crossing_margins(f, band_loop(f, 10.0, -150.0))
    b, _ = ms.crossing_margins(f, band_loop(f, 10.0, 150.0))
    # the same band mirrored in phase: the small margin moves from one crossing to the other
    assert a[0] > a[1] and b[0] < b[1]
    assert min(a) == pytest.approx(min(b), abs=0.5)


def test_crossing_margins_below_one_is_empty():
    f = np.logspace(1, 9, 201)
    assert ms.crossing_margins(f, band_loop(f, 0.5, 0.0)) == ([], [])


@pytest.mark.parametrize("f, T", [
    ([1, 2], [2, 0.5]),                         # too short
    ([1, 2, 3], [2, np.nan, 0.5]),              # NaN
    ([1, 3, 2], [2, 1.5, 0.5]),                 # not increasing
    ([1, 2, 3], [2, 0, 0.5]),                   # zero magnitude
])
def test_crossing_margins_garbled_raises(f, T):
    with pytest.raises(ValueError):
        ms.crossing_margins(f, T)


def test_spice_number_and_deck_params(tmp_path):
    assert ms.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert ms.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert ms.spice_number("2m") == pytest.approx(2e-3)       # milli, not mega
    assert ms.spice_number("-3e-2") == pytest.approx(-0.03)
    for bad in ("1x5", "", "u3"):
        with pytest.raises(ValueError):
            ms.spice_number(bad)
    deck = tmp_path / "a.sp"
    deck.write_text("* x\n.param a=0.05 f1=250k\n+ t_on=1.76u\n.param b={a*2}\n.csparam c={a}\n")
    assert ms.deck_params(deck) == pytest.approx({"a": 0.05, "f1": 250e3, "t_on": 1.76e-6})
    deck.write_text("* x\n.param a=0.05 f1=1zz\n")
    with pytest.raises(ValueError):
        ms.deck_params(deck)
    deck.write_text("* x\n")
    with pytest.raises(ValueError):
        ms.deck_params(deck)
    with pytest.raises(OSError):
        ms.deck_params(tmp_path / "none.sp")
