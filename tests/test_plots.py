"""doc/plots.py's measurements: the per-tone fit against the ideal filter, the response deck's
start phases, and the readers of the noise, ota_dc and startup records."""

import math
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(REPO / "doc"))
import plots  # noqa: E402

DECK = REPO / "benches/response.sp"


def stimulus(p, t):
    """response.sp's Bvd: the tones together from t_on."""
    freqs, amp, ph = plots.tones(p)
    t = np.asarray(t, dtype=float)
    env = np.clip((t - p["t_on"]) / 1e-9, 0.0, 1.0)
    s = sum(amp * np.sin(2 * np.pi * f * (t - p["t_on"]) + math.radians(q))
            for f, q in zip(freqs, ph))
    return env * s


def ideal_record(p, K, stop):
    """t vout t vin at each period's input and output sample times, the ideal filter's y held."""
    n = np.arange(int(math.floor((stop - plots.T_IN) * plots.FCLK)) + 1)
    x = stimulus(p, n / plots.FCLK + plots.T_IN)
    y, acc = np.zeros(len(x) + 1), 0.0
    for k, xk in enumerate(x):
        acc += K["K1"] * xk - K["K4"] * y[k]
        y[k + 1] = (y[k] + K["K5"] * acc) / (1 + K["K6"])
    t, vo = [], []
    for k in n:
        for tp in (plots.T_IN, plots.T_OUT):
            t.append(k / plots.FCLK + tp)
            vo.append(y[k])
    t = np.array(t)
    return t, np.array(vo), stimulus(p, t)


def window(p):
    t0 = p["t_on"] + plots.FIT_DELAY
    return t0, t0 + plots.FIT_LENGTH


def test_deck_phases_start_the_ideal_filter_at_rest():
    p = plots.deck_params(DECK)
    freqs, amp, ph = plots.tones(p)
    K = plots.netlist_K()
    assert np.all(np.abs(plots.start_state(K, freqs, amp, ph, p["t_on"])) < 1e-4), (
        f"start phases for these counts: {plots.rest_phases(K, freqs, amp, ph, p['t_on'])}")
    # a shifted tone is no longer at rest: the test can fail
    ph2 = ph.copy()
    ph2[2] += 90
    assert np.max(np.abs(plots.start_state(K, freqs, amp, ph2, p["t_on"]))) > 1e-3


def test_deck_runs_through_the_fit_window_with_whole_cycles():
    p = plots.deck_params(DECK)
    freqs, amp, _ = plots.tones(p)
    t0, t1 = window(p)
    assert p["t_stop"] >= t1
    for tp in (plots.T_IN, plots.T_OUT):
        assert len(plots.period_times(t0, t1, tp)) == round(plots.FIT_LENGTH * plots.FCLK)
    cycles = freqs * plots.FIT_LENGTH
    assert np.allclose(cycles, np.round(cycles)) and len(freqs) == 6
    assert amp * len(freqs) <= 0.4                    # within full scale at any phase


def test_tone_gains_give_back_the_ideal_response():
    p = plots.deck_params(DECK)
    freqs, _, _ = plots.tones(p)
    K = plots.netlist_K()
    t, vo, vi = ideal_record(p, K, window(p)[1] + 100e-9)
    got = plots.tone_gains(t, vo, vi, freqs, window(p))
    want = 20 * np.log10(np.abs(plots.co.response(K, freqs)[0]))
    assert np.allclose(got, want, atol=2e-3), got - want


def test_tone_gains_catch_a_halved_tone_and_a_missing_one():
    p = plots.deck_params(DECK)
    freqs, _, _ = plots.tones(p)
    t = np.arange(0, 14e-6, 1e-9)
    vin = sum(0.05 * np.sin(2 * np.pi * f * t + k) for k, f in enumerate(freqs))
    gains = np.array([1.0, 0.5, 1.0, 2.0, 1.0, 1.0])
    vout = sum(g * 0.05 * np.sin(2 * np.pi * f * t + k + 0.3) for k, (g, f)
               in enumerate(zip(gains, freqs)))
    got = plots.tone_gains(t, vout, vin, freqs, window(p))
    assert np.allclose(got, 20 * np.log10(gains), atol=1e-6)
    # swapped in and out: the sign turns
    back = plots.tone_gains(t, vin, vout, freqs, window(p))
    assert np.allclose(back, -20 * np.log10(gains), atol=1e-6)
    missing = vout - 0.05 * np.sin(2 * np.pi * freqs[4] * t + 4.3)
    with pytest.raises(ValueError):
        plots.tone_gains(t, missing, vin, freqs, window(p))
    with pytest.raises(ValueError):                    # window outside the record
        plots.tone_gains(t, vout, vin, freqs, (20e-6, 30e-6))


def write_raw(path, f, vn, names=("frequency", "inoise_spectrum", "onoise_spectrum")):
    lines = ["Title: test", "Date: x", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for k, (fk, vk) in enumerate(zip(f, vn)):
        lines += [f" {k}\t{fk:.9e}", f"\t{vk:.9e}", f"\t{10 * vk:.9e}"]
    path.write_text("\n".join(lines) + "\n")


def test_noise_density_reads_a_sweep(tmp_path):
    f, vn = np.array([1e4, 1e5, 1e6]), np.array([40e-9, 15e-9, 12e-9])
    write_raw(tmp_path / "noise.raw", f, vn)
    gf, gv = plots.noise_density(tmp_path / "noise.raw")
    assert np.allclose(gf, f) and np.allclose(gv, vn)


def test_noise_density_fails_on_bad_records(tmp_path):
    with pytest.raises(OSError):
        plots.noise_density(tmp_path / "none.raw")
    write_raw(tmp_path / "a.raw", [1e4, 1e5], [1e-8, 2e-8], ("frequency", "x", "onoise_spectrum"))
    with pytest.raises(ValueError):
        plots.noise_density(tmp_path / "a.raw")
    write_raw(tmp_path / "b.raw", [1e5, 1e4], [1e-8, 2e-8])
    with pytest.raises(ValueError):
        plots.noise_density(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(ValueError):
        plots.noise_density(tmp_path / "c.raw")


LOG = """gain_db = 8.8501e+01
gain at 0.2 v a side: 84.5 db
gain at -0.2 v a side: 83.954 db
"""


def test_swing_points(tmp_path):
    (tmp_path / "run.log").write_text("Note: x\n" + LOG)
    assert plots.swing_points(tmp_path / "run.log") == [(-0.2, 83.954), (0.0, 88.501),
                                                        (0.2, 84.5)]
    (tmp_path / "bad.log").write_text(LOG.replace("gain_db = 8.8501e+01\n", ""))
    with pytest.raises(ValueError):
        plots.swing_points(tmp_path / "bad.log")
    (tmp_path / "nan.log").write_text(LOG.replace("84.5", "nan"))
    with pytest.raises(ValueError):
        plots.swing_points(tmp_path / "nan.log")


def test_run_folder_is_unique(tmp_path):
    (tmp_path / "spec/ota_dc/tt_vdd_1.08").mkdir(parents=True)
    (tmp_path / "spec/ota_dc/ss_hot").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "ota_dc", "tt").name == "tt_vdd_1.08"
    assert plots.run_folder(tmp_path, "ota_dc", "ss_hot").name == "ss_hot"
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "ota_dc", "ff_cold")
    (tmp_path / "spec/ota_dc/tt").mkdir()
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "ota_dc", "tt")


def test_startup_signals_are_the_benchs_columns():
    conf = tomllib.loads((REPO / "signoff/ariboost.toml").read_text())
    post = shlex.split([b for b in conf["bench"] if b["name"] == "startup"][0]["post"])
    i = post.index("--names")
    names = []
    for w in post[i + 1:]:
        if w.startswith("--"):
            break
        names.append(w)
    assert tuple(names) == plots.STARTUP_SIGNALS


def test_deck_params_fail_on_garbled_deck(tmp_path):
    (tmp_path / "a.sp").write_text("* x\n.param a=0.05 f1=1zz\n")
    with pytest.raises(ValueError):
        plots.deck_params(tmp_path / "a.sp")
    (tmp_path / "b.sp").write_text("* x\n")
    with pytest.raises(ValueError):
        plots.deck_params(tmp_path / "b.sp")
