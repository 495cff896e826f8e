import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_fit  # noqa: E402

FS = 10e6


def test_tone_amplitude_with_a_free_response_and_offset():
    n = np.arange(5, 26)
    r, th = 0.8, 0.22
    m = n - n[0]
    y = (0.003 + 0.3 * np.cos(2 * np.pi * 250e3 * n / FS + 0.7)
         + 0.1 * r**m * np.cos(th * m + 0.3) + 0.02 * m * r**m * np.sin(th * m))
    assert model_fit.tone_amplitude(n, y, 250e3, FS, (r, th)) == pytest.approx(0.3, rel=1e-9)
    # without the modes the same record is biased
    assert abs(model_fit.tone_amplitude(n, y, 250e3, FS) - 0.3) > 0.003


def test_tone_amplitude_pure_tone_and_half_amplitude():
    n = np.arange(40)
    y = 0.2 * np.sin(2 * np.pi * 250e3 * n / FS)
    assert model_fit.tone_amplitude(n, y, 250e3, FS) == pytest.approx(0.2, rel=1e-9)
    assert model_fit.tone_amplitude(n, 0.5 * y, 250e3, FS) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("n, y, f", [
    (np.arange(10), np.ones(10), 250e3),            # too few samples for 7 unknowns
    (np.arange(30), np.full(30, np.nan), 250e3),    # NaN
    (np.arange(30), np.ones(30), 6e6),              # tone above fs/2
    (np.arange(30), np.ones(29), 250e3),            # unequal lengths
])
def test_tone_amplitude_refuses(n, y, f):
    with pytest.raises(ValueError):
        model_fit.tone_amplitude(n, y, f, FS, (0.8, 0.22))


def settle_wave(step, tau, slew, t0=50e-9, t1=95e-9, v0=0.1):
    t = np.arange(0, 100e-9, 0.05e-9)
    knee = slew * tau
    t_slew = max(0.0, (abs(step) - knee) / slew)
    e = np.where(t < t0, abs(step),
                 np.where(t < t0 + t_slew, abs(step) - slew * (t - t0),
                          min(knee, abs(step)) * np.exp(-(t - t0 - t_slew) / tau)))
    return t, v0 + math.copysign(1, step) * (abs(step) - e)


@pytest.mark.parametrize("step", [0.16, -0.16])
def test_settle_fit_slew_then_pole(step):
    t, v = settle_wave(step, 4e-9, 20e6)         # slews for 4 ns, then settles
    tau, slew, t_tr, s = model_fit.settle_fit(t, v, 50e-9, 95e-9)
    assert tau == pytest.approx(4e-9, rel=0.01)
    assert slew == pytest.approx(20e6, rel=0.01)
    assert t_tr == pytest.approx(45e-9, rel=0.01)
    assert s == pytest.approx(step, rel=1e-3)


def test_settle_fit_linear_step():
    t, v = settle_wave(0.05, 3e-9, 100e6)        # 0.05 V < slew x tau: no slewing
    tau, slew, t_tr, _ = model_fit.settle_fit(t, v, 50e-9, 95e-9)
    assert tau == pytest.approx(3e-9, rel=0.01)
    assert slew == pytest.approx(0.05 / 3e-9, rel=0.1)   # the steepest slope, step / tau
    assert t_tr == pytest.approx(45e-9, rel=0.02)


def test_settle_fit_refuses():
    t = np.arange(0, 100e-9, 0.05e-9)
    with pytest.raises(ValueError):
        model_fit.settle_fit(t, np.full_like(t, 0.1), 50e-9, 95e-9)    # no step
    t2, v = settle_wave(0.16, 4e-9, 100e6)
    v[900] = np.nan
    with pytest.raises(ValueError):
        model_fit.settle_fit(t2, v, 50e-9, 95e-9)
    with pytest.raises(ValueError):
        model_fit.settle_fit(t2[:500], np.zeros(500), 50e-9, 95e-9)   # phase outside the record


def two_spurs(bins, levels_dbc, n=4096, tone=41):
    k = np.arange(n)
    y = 0.4 * np.sin(2 * np.pi * tone * k / n)
    for b, lev in zip(bins, levels_dbc):
        y = y + 0.4 * 10 ** (lev / 20) * np.sin(2 * np.pi * b * k / n + 0.3)
    return y


def test_sfdr_known_spur():
    assert model_fit.sfdr_db(two_spurs([123], [-75]), 41) == pytest.approx(75, abs=0.01)


@pytest.mark.parametrize("levels", [(-75, -80), (-80, -75)])
def test_sfdr_picks_the_largest_spur_in_either_order(levels):
    assert model_fit.sfdr_db(two_spurs([123, 205], levels), 41) == pytest.approx(75, abs=0.01)


def test_sfdr_refuses():
    with pytest.raises(ValueError):
        model_fit.sfdr_db(np.zeros(10), 3)                          # too short
    with pytest.raises(ValueError):
        model_fit.sfdr_db(two_spurs([123], [-75]), 2048)            # bin out of range
    with pytest.raises(ValueError):
        model_fit.sfdr_db(two_spurs([123], [-75]), 40)              # not the tone's bin
    y = two_spurs([123], [-75])
    y[7] = np.nan
    with pytest.raises(ValueError):
        model_fit.sfdr_db(y, 41)


@pytest.mark.parametrize("levels, worst", [((-80, -90), -80), ((-90, -80), -80)])
def test_harmonics_either_order(levels, worst):
    y = two_spurs([82, 123], levels)                 # 2nd and 3rd harmonics of bin 41
    assert model_fit.harmonics_dbc(y, 41) == pytest.approx(worst, abs=0.01)


def test_harmonic_folds_back():
    n, tone = 4096, 1500
    y = two_spurs([4096 - 3 * tone + 0], [-70], n, tone)  # 3rd harmonic, folded to bin 596
    assert model_fit.harmonics_dbc(y, tone) == pytest.approx(-70, abs=0.01)


def test_harmonics_refuse_garbled():
    with pytest.raises(ValueError):
        model_fit.harmonics_dbc(np.full(4096, np.nan), 41)
    with pytest.raises(ValueError):
        model_fit.harmonics_dbc(two_spurs([123], [-75], 4096, 1024), 1024)   # the 4th lands on DC
