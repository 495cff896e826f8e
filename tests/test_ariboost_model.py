import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ariboost  # noqa: E402
import coefficients  # noqa: E402
import model_fit  # noqa: E402

COUNTS = coefficients.netlist_counts(ROOT / "cells/ariboost.spice")
CU = 100e-15
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def steady_gain(model, f, amp=0.1, n=3000, keep=1000):
    k = np.arange(n)
    y = model.run(amp * np.sin(2 * np.pi * f * k / ariboost.FS))
    return model_fit.tone_amplitude(k[-keep:], y[-keep:], f, ariboost.FS) / amp


@pytest.mark.parametrize("f", [250e3, 500e3])
def test_ideal_model_is_the_biquad(f):
    caps = ariboost.unit_caps(COUNTS, CU)
    h = abs(coefficients.response(coefficients.counts_to_K(COUNTS), [f])[0][0])
    assert steady_gain(ariboost.Biquad(caps), f) == pytest.approx(h, rel=1e-9)


def test_finite_gain_dc():
    # at DC: v1 (C1 + C4) / A = C1 x - C4 y and y (C6 + (C5 + C6) / A) = C5 v1
    a = 100.0
    c1, c4, c5, c6 = (COUNTS[k] * CU for k in ("n1", "n4", "n5", "n6"))
    g = c5 * a / (c1 + c4) / (c6 + (c5 + c6) / a)
    expect = g * c1 / (1 + g * c4)
    model = ariboost.Biquad(ariboost.unit_caps(COUNTS, CU), ariboost.Ota(a0=a, a_pos=a, a_neg=a))
    y = model.run(np.full(400, 0.1))
    assert y[-1] / 0.1 == pytest.approx(expect, rel=1e-6)
    assert expect < 0.99                       # the known answer is far from the ideal 1


def test_level_dependent_gain_points():
    ota = ariboost.Ota(a0=1e4, a_pos=5e3, a_neg=2e3)
    assert ariboost.gain_at(ota, 0.0) == pytest.approx(1e4)
    assert ariboost.gain_at(ota, 0.4) == pytest.approx(5e3)
    assert ariboost.gain_at(ota, -0.4) == pytest.approx(2e3)
    assert ariboost.gain_at(ota, -0.8) == pytest.approx(2e3)   # held beyond the measured points


def test_secant_gain_even_known_answer():
    # a(v) = a0 + c (v / vs)^2 with c < 0: e(v) = vs / sqrt(a0 |c|) atanh(sqrt(|c| / a0) v / vs)
    a0, a_end, vs = 1e4, 2.5e3, 0.4
    ota = ariboost.Ota(a0=a0, a_pos=a_end, a_neg=a_end, v_swing=vs)
    c = a0 - a_end
    e = vs / math.sqrt(a0 * c) * math.atanh(math.sqrt(c / a0))
    assert ariboost.input_error(ota, vs) == pytest.approx(e, rel=1e-5)
    assert ariboost.input_error(ota, -vs) == pytest.approx(-e, rel=1e-5)
    assert ariboost.secant_gain(ota, vs) == pytest.approx(vs / e, rel=1e-5)   # 6576, not 2500
    assert ariboost.secant_gain(ota, 0.0) == pytest.approx(a0)


def test_secant_gain_departs_a_third_as_far():
    a0 = 1e4
    ota = ariboost.Ota(a0=a0, a_pos=0.99 * a0, a_neg=0.99 * a0)
    assert a0 - ariboost.secant_gain(ota, 0.4) == pytest.approx(0.01 * a0 / 3, rel=0.01)


@pytest.mark.parametrize("a_pos, a_neg", [(5e3, 2e3), (2e3, 5e3)])
def test_secant_gain_follows_its_own_side(a_pos, a_neg):
    ota = ariboost.Ota(a0=1e4, a_pos=a_pos, a_neg=a_neg)
    hi, lo = ariboost.secant_gain(ota, 0.4), ariboost.secant_gain(ota, -0.4)
    assert a_pos < hi < 1e4 and a_neg < lo < 1e4
    assert (hi > lo) == (a_pos > a_neg)
    assert ariboost.input_error(ota, 0.4) > 0 > ariboost.input_error(ota, -0.4)
    # held beyond the grid: the end gain carries on
    e2, e3 = ariboost.input_error(ota, 2.0), ariboost.input_error(ota, 3.0)
    assert e3 - e2 == pytest.approx(1.0 / a_pos, rel=1e-6)


def test_settling_error():
    ota = ariboost.Ota(tau=4e-9, slew=20e6, t_transfer=40e-9)
    # linear: 0.05 V < slew x tau = 0.08 V
    assert ariboost.settling_error(0.05, ota) == pytest.approx(0.05 * math.exp(-10), rel=1e-9)
    # slewing 4 ns of 0.16 V, then 36 ns of exponential from 0.08 V; either sign
    e = 0.08 * math.exp(-36 / 4)
    assert ariboost.settling_error(0.16, ota) == pytest.approx(e, rel=1e-9)
    assert ariboost.settling_error(-0.16, ota) == pytest.approx(-e, rel=1e-9)
    # slewing the whole phase
    short = ariboost.Ota(tau=4e-9, slew=1e6, t_transfer=40e-9)
    assert ariboost.settling_error(0.16, short) == pytest.approx(0.16 - 0.04, rel=1e-9)


def test_incomplete_settling_lowers_the_gain():
    caps = ariboost.unit_caps(COUNTS, CU)
    full = steady_gain(ariboost.Biquad(caps), 250e3)
    part = steady_gain(ariboost.Biquad(caps, ariboost.Ota(tau=10e-9, slew=1e9, t_transfer=30e-9)),
                       250e3)
    assert part != pytest.approx(full, rel=1e-4)


def test_ktc_noise_is_the_coefficient_scripts():
    caps = ariboost.unit_caps(COUNTS, CU)
    y = ariboost.Biquad(caps, temp_k=358.15, noise=True, seed=3).run(np.zeros(60000))
    expect = coefficients.kt_c_noise_uvrms(COUNTS, CU * 1e15, 358.15)
    assert np.std(y[100:]) * 1e6 == pytest.approx(expect, rel=0.05)


def test_mismatch_draw():
    a = ariboost.unit_caps(COUNTS, CU, 0.01, np.random.default_rng(5))
    b = ariboost.unit_caps(COUNTS, CU, 0.01, np.random.default_rng(5))
    assert a.c == b.c
    spread = np.array([a["na"][s] / (COUNTS["na"] * CU) - 1 for s in (0, 1)])
    assert np.all(np.abs(spread) < 0.01) and np.any(spread != 0)
    assert ariboost.unit_caps(COUNTS, CU)["na"] == (COUNTS["na"] * CU,) * 2


def test_kit_cmim():
    assert ariboost.cmim_sigma(PDK) == pytest.approx(0.01)
    typ = ariboost.cmim_unit(PDK, "typ", 8.12)
    assert typ == pytest.approx(coefficients.cu_ff(8.12) * 1e-15, rel=1e-6)
    assert ariboost.cmim_unit(PDK, "wcs", 8.12) > typ > ariboost.cmim_unit(PDK, "bcs", 8.12)


def test_kit_cmim_garbled(tmp_path):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "capacitors_mod_mismatch.lib").write_text(".subckt cap_cmim a b\n.ends cap_cmim\n")
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    with pytest.raises(ValueError):
        ariboost.cmim_sigma(tmp_path)
    with pytest.raises(ValueError):
        ariboost.cmim_unit(tmp_path, "typ", 8.12)
    with pytest.raises(FileNotFoundError):
        ariboost.cmim_sigma(tmp_path / "none")
