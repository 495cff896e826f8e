"""Tests of model/coefficients.py: the design, the searched unit counts, the netlist's counts."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "model"))
import coefficients as co  # noqa: E402


@pytest.fixture(scope="module")
def chosen():
    return co.search()


def run_difference_equations(K, x, q1=None, q2=None):
    """y(n) of the biquad's difference equations, run sample by sample (q: charge terms / C)."""
    n = len(x)
    q1 = np.zeros(n) if q1 is None else q1
    q2 = np.zeros(n) if q2 is None else q2
    v1, y = np.zeros(n), np.zeros(n + 1)
    prev = 0.0
    for i in range(n):
        v1[i] = prev + K["K1"] * x[i] - K["K4"] * y[i] + q1[i]
        y[i + 1] = (y[i] + K["K5"] * v1[i] + q2[i]) / (1 + K["K6"])
        prev = v1[i]
    return v1, y[:n]


def test_design_unity_dc_and_exact_3db():
    K = co.design()
    H, _ = co.response(K, [0.0, 500e3])
    assert abs(H[0]) == pytest.approx(1.0, abs=1e-12)
    assert 20 * math.log10(abs(H[1])) == pytest.approx(-3.0103, abs=1e-4)
    assert 10 * math.log10(abs(H[1]) ** 2) == pytest.approx(10 * math.log10(0.5), abs=1e-9)


def test_design_maximally_flat():
    # 1 - |H|^2 grows as f^4 when the second derivative is zero: doubling f multiplies it by 16
    K = co.design()
    H, _ = co.response(K, [10e3, 20e3])
    d1, d2 = 1 - abs(H[0]) ** 2, 1 - abs(H[1]) ** 2
    assert d2 / d1 == pytest.approx(16.0, rel=0.01)


def test_design_scaled_for_dynamic_range():
    K = co.design()
    assert (K["K1"], K["K5"], K["K6"]) == pytest.approx((0.21, 0.57, 0.56), abs=0.01)
    assert K["K1"] == K["K4"]
    pv1, py = co.peaks(K)
    assert pv1 == pytest.approx(py, rel=1e-3)
    assert K["peak_v1_unscaled"] == pytest.approx(1.64, abs=0.01)   # the case of DR-3


def test_response_matches_difference_equations():
    # |H| and |V1/X| from the closed form against the difference equations run in time
    K = {"K1": 0.2, "K4": 0.2, "K5": 0.6, "K6": 0.55}
    f, fs, n = 250e3, co.FS, 4000
    x = np.cos(2 * np.pi * f * np.arange(n) / fs)
    v1, y = run_difference_equations(K, x)
    H, V1 = co.response(K, [f])
    steady = slice(2000, n)       # poles at r = 0.8: the start-up is gone
    assert np.max(np.abs(y[steady])) == pytest.approx(abs(H[0]), rel=2e-3)
    assert np.max(np.abs(v1[steady])) == pytest.approx(abs(V1[0]), rel=2e-3)


def test_chosen_counts_meet_500k(chosen, capsys):
    err = chosen["gain_500k_db"] - co.GAIN_3DB
    with capsys.disabled():     # the DR-11 answer, printed in every run
        print(f"\nDR-11: ideal z-domain gain at 500 kHz of the chosen counts = "
              f"{chosen['gain_500k_db']:.4f} dB ({err:+.4f} dB from -3.0103)")
    assert abs(err) <= 0.03
    assert abs(chosen["gain_250k_db"] - (-0.263)) <= 0.03
    assert chosen["n1"] == chosen["n4"]


def test_chosen_counts_gain_recomputed(chosen):
    K = co.counts_to_K(chosen)
    H, _ = co.response(K, [0.0, 250e3, 500e3])
    assert abs(H[0]) == pytest.approx(1.0, abs=1e-12)
    assert 20 * math.log10(abs(H[2])) == pytest.approx(chosen["gain_500k_db"], abs=1e-9)
    assert 20 * math.log10(abs(H[1])) == pytest.approx(chosen["gain_250k_db"], abs=1e-9)


def test_integrator_peaks_at_most_output(chosen):
    f = np.linspace(0, co.FS / 2, 20001)           # denser than the search's grid
    H, V1 = co.response(co.counts_to_K(chosen), f)
    peak_y, peak_v1 = np.max(np.abs(H)), np.max(np.abs(V1))
    assert peak_y <= co.PEAKING_MAX                # the output peaks at DC, 1.0
    assert peak_v1 <= (1 + co.PEAK_TOL) * peak_y
    assert peak_v1 >= 0.9 * peak_y                 # and v1 still uses the swing


def test_chosen_capacitors(chosen):
    assert co.CU_MIN_FF <= chosen["cu_fF"] <= co.CU_MAX_FF
    assert chosen["cu_fF"] == pytest.approx(co.cu_ff(chosen["cu_w_um"]), abs=1e-9)
    for n in (chosen["na"], chosen["nb"]):
        assert 1800 <= n * chosen["cu_fF"] <= 2200
    assert chosen["noise_uvrms"] <= 300


def test_unit_cap_known_value():
    assert co.cu_ff(10.0) == pytest.approx(151.6, abs=1e-9)     # 150 area + 1.6 fringe
    assert co.cu_width_um(151.6) == pytest.approx(10.0, abs=1e-9)


def test_noise_against_time_domain_charges(chosen):
    # the same assumption run in time: two kT C charges per switched cap per period, per side
    rng = np.random.default_rng(1)
    n, cu, kT = 200_000, chosen["cu_fF"] * 1e-15, co.K_BOLTZMANN * co.T_HOT_K
    CA, CB = chosen["na"] * cu, chosen["nb"] * cu
    sd1 = math.sqrt(2 * kT * (chosen["n1"] + chosen["n4"]) * cu) / CA
    sd2 = math.sqrt(2 * kT * (chosen["n5"] + chosen["n6"]) * cu) / CB
    _, y = run_difference_equations(co.counts_to_K(chosen), np.zeros(n),
                                    rng.normal(0, sd1, n), rng.normal(0, sd2, n))
    diff_uv = math.sqrt(2 * np.var(y[1000:])) * 1e6
    assert diff_uv == pytest.approx(chosen["noise_uvrms"], rel=0.03)


def test_plain_rounding_misses():
    misses = [abs(m) for _, _, m in co.plain_rounding()]
    assert min(misses) > 0.1 and max(misses) > 2.0


def test_netlist_carries_chosen_counts(chosen):
    # cells/ariboost.spice is the lead's: this test fails while it is missing
    counts = co.netlist_counts(REPO / "cells" / "ariboost.spice")
    assert {k: counts[k] for k in co.PARAM_KEYS} == {k: chosen[k] for k in co.PARAM_KEYS}
    assert counts["cu_w_um"] == pytest.approx(chosen["cu_w_um"], abs=1e-9)


def test_netlist_counts_reads_case():
    assert co.netlist_counts(CASES / "netlist_ok.spice") == {
        "na": 20, "n1": 4, "n4": 4, "nb": 20, "n5": 12, "n6": 11, "cu_w_um": 8.12}


@pytest.mark.parametrize("name", ["netlist_garbled.spice", "netlist_fraction.spice",
                                  "netlist_no_width.spice", "netlist_no_param.spice",
                                  "netlist_two_lines.spice"])
def test_netlist_counts_garbled_raises(name):
    with pytest.raises(ValueError):
        co.netlist_counts(CASES / name)


def test_netlist_counts_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        co.netlist_counts(tmp_path / "ariboost.spice")


ARRAYS = {"arr1": REPO / "cells" / "arr1.spice", "arr2": REPO / "cells" / "arr2.spice"}


def test_drawn_arrays_carry_the_param_line():
    counts = co.array_counts(ARRAYS)
    param = co.netlist_counts(REPO / "cells" / "ariboost.spice")
    assert {k: counts[k] for k in co.PARAM_KEYS} == {k: param[k] for k in co.PARAM_KEYS}
    assert counts["cu_w_um"] == pytest.approx(param["cu_w_um"], abs=1e-9)


def _one_array_changed(tmp_path, old, new):
    text = ARRAYS["arr1"].read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "arr1.spice"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return {"arr1": path, "arr2": ARRAYS["arr2"]}


def test_array_counts_unequal_sides_raise(tmp_path):
    with pytest.raises(ValueError, match="p side"):
        co.array_counts(_one_array_changed(tmp_path, "XK1n4 r1p l1n", "*XK1n4 r1p l1n"))


def test_array_counts_unit_across_sides_raises(tmp_path):
    with pytest.raises(ValueError, match="no branch"):
        co.array_counts(_one_array_changed(tmp_path, "XCAp7 g1n v1p", "XCAp7 g1p v1p"))


def test_array_counts_skip_loads_and_dummies(tmp_path):
    paths = _one_array_changed(tmp_path, "XCDp d1p v1p", "XDM1 vss vss cap_cmim w=8.12u l=8.12u\nXCDp d1p v1p")
    assert co.array_counts(paths)["na"] == 20

