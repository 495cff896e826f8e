"""filter_ac and settle against the ideal filter of the netlist's unit counts, read from the decks
and from the configuration's post lines; model/measure.py's per-period settling."""

import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "model"))
import coefficients as co  # noqa: E402
import measure as ms  # noqa: E402

FCLK = 10e6
FULL_SCALE = 0.4                     # differential input peak, V
FILTER_TOL_DB, OFFSET_TOL_MV = 0.002, 0.01
spice_number = ms.spice_number


def deck_lines(name):
    """The deck's lines with continuations joined."""
    out = []
    for line in (REPO / "benches" / name).read_text(encoding="utf-8").splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def deck_params(name):
    return ms.deck_params(REPO / "benches" / name)


def deck_tran(name):
    """(stop, start) of the deck's tran command."""
    for line in deck_lines(name):
        words = line.split()
        if words and words[0].lower() == "tran":
            stop = spice_number(words[2])
            return stop, spice_number(words[3]) if len(words) > 3 else 0.0
    raise ValueError(f"{name}: no tran command")


def post_args(bench):
    """The arguments of the bench's post line in signoff/ariboost.toml, after the script."""
    conf = tomllib.loads((REPO / "signoff" / "ariboost.toml").read_text(encoding="utf-8"))
    post = [b for b in conf["bench"] if b["name"] == bench][0]["post"]
    words = shlex.split(post)
    return words[2:]


def option(args, flag, n=1):
    i = args.index(flag)
    vals = [float(v) for v in args[i + 1:i + 1 + n]]
    return vals if n > 1 else vals[0]


def netlist_K():
    return co.counts_to_K(co.netlist_counts(REPO / "cells" / "ariboost.spice"))


def ideal(K, x):
    """v1(n) and y(n) of the header's difference equations from rest; x(n) sampled in phase 1."""
    v1, y = np.zeros(len(x)), np.zeros(len(x) + 1)
    acc = 0.0
    for n, xn in enumerate(x):
        acc += K["K1"] * xn - K["K4"] * y[n]
        v1[n] = acc
        y[n + 1] = (y[n] + K["K5"] * acc) / (1 + K["K6"])
    return v1, y[:-1]


# ---- filter_ac ----

def stimulus(p, t):
    """filter_ac's Bvd as the deck writes it: a 1 ns ramp at t_on, then the DC level and tones."""
    t = np.asarray(t, dtype=float)
    env = np.clip((t - p["t_on"]) / 1e-9, 0.0, 1.0)
    s = p["vdc"] + sum(p[f"a{k}"] * np.sin(2 * np.pi * p[f"f{k}"] * (t - p["t_on"])
                                           + math.radians(p[f"ph{k}"])) for k in (1, 2))
    return env * s


def test_filter_ac_stimulus_is_as_the_test_reads_it():
    text = " ".join(deck_lines("filter_ac.sp"))
    assert re.search(r"Von\s+von\s+0\s+pwl\(0 0 \{t_on\} 0 \{t_on\+1n\} 1\)", text)
    for k in (1, 2):
        assert f"{{a{k}}}*sin({{2*pi*f{k}}}*(time-{{t_on}}) + {{ph{k}*pi/180}})" in text
    assert "V = v(von)*({vdc} + " in text


def start_state(K, p, t_in):
    """Steady-state y at the first input sample after t_on and v1 one period before it."""
    n0 = math.ceil((p["t_on"] - t_in) * FCLK + 1e-9)
    f = [p["f1"], p["f2"]]
    H, V1 = co.response(K, f)
    y = p["vdc"] * K["K1"] / K["K4"]
    v1 = y * K["K6"] / K["K5"]
    for k in range(2):
        a, ph = p[f"a{k + 1}"], math.radians(p[f"ph{k + 1}"])
        ty, tv = n0 / FCLK + t_in - p["t_on"], (n0 - 1) / FCLK + t_in - p["t_on"]
        y += a * abs(H[k]) * math.sin(2 * np.pi * f[k] * ty + ph + np.angle(H[k]))
        v1 += a * abs(V1[k]) * math.sin(2 * np.pi * f[k] * tv + ph + np.angle(V1[k]))
    return np.array([y, v1])


def rest_phases(K, p, t_in):
    """Start phases (deg) nearest the deck's that put the ideal steady state at rest at t_on."""
    x = np.radians([p["ph1"], p["ph2"]])
    for _ in range(50):
        q = dict(p, ph1=math.degrees(x[0]), ph2=math.degrees(x[1]))
        r = start_state(K, q, t_in)
        J = np.empty((2, 2))
        for j in range(2):
            d = np.zeros(2)
            d[j] = 1e-7
            qd = dict(p, ph1=math.degrees(x[0] + d[0]), ph2=math.degrees(x[1] + d[1]))
            J[:, j] = (start_state(K, qd, t_in) - r) / 1e-7
        x = x - np.linalg.solve(J, r)
    return np.degrees(x) % 360


def test_filter_ac_starts_at_rest():
    K, p = netlist_K(), deck_params("filter_ac.sp")
    t_in = option(post_args("filter_ac"), "--t-in")
    state = start_state(K, p, t_in)
    assert np.all(np.abs(state) < 1e-4), (
        f"steady state at t_on {state} V: start phases for these counts "
        f"{rest_phases(K, p, t_in)} deg")


def write_ideal(path, K, p, t_in, t_out, stop):
    """Rows t y t x at each period's input and output sample times up to stop."""
    n = np.arange(int(math.floor((stop - t_in) * FCLK + 1e-9)) + 1)
    x = stimulus(p, n / FCLK + t_in)
    _, y = ideal(K, x)
    rows = [(k / FCLK + tp, y[k], float(stimulus(p, k / FCLK + tp))) for k in n
            for tp in (t_in, t_out) if k / FCLK + tp <= stop]
    path.write_text("".join(f"{t:.12e} {yv:.12e} {t:.12e} {xv:.12e}\n" for t, yv, xv in rows),
                    encoding="utf-8")


def ideal_record(folder, K=None):
    """filter_ac.txt of the ideal filter, sampled as the bench samples; the ideal figures."""
    K = K or netlist_K()
    p, args = deck_params("filter_ac.sp"), post_args("filter_ac")
    t_in, t_out = option(args, "--t-in"), option(args, "--t-out")
    stop, _ = deck_tran("filter_ac.sp")
    assert stop >= option(args, "--fit-window", 2)[1] - 1e-12, "tran ends before the fit window"
    write_ideal(folder / "filter_ac.txt", K, p, t_in, t_out, stop)
    dc = 20 * math.log10(K["K1"] / K["K4"])
    g = {f: co.gain_db(K, f) - dc for f in (p["f1"], p["f2"])}
    want = {"dc_gain_db": dc, "gain_250k_db": g[250e3], "gain_500k_db": g[500e3],
            "offset_mv": 0.0,
            "response_err_db": max(abs(dc), abs(g[250e3] + 0.263), abs(g[500e3] + 3.0))}
    return args, want


from test_fits import run as run_post  # noqa: E402  (the post scripts' runner)


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in proc.stdout.splitlines())}


def test_filter_ac_windows_give_back_the_ideal_figures(tmp_path):
    args, want = ideal_record(tmp_path)
    got = figures(run_post("filter_fit.py", tmp_path, args))
    assert set(got) == set(want)
    for name, value in want.items():
        tol = OFFSET_TOL_MV if name == "offset_mv" else FILTER_TOL_DB
        assert got[name] == pytest.approx(value, abs=tol), name


def test_filter_ac_windows_hold_for_a_circuit_off_the_ideal(tmp_path):
    """Coefficients 0.05 to 0.2 % off those the start phases were solved for (a circuit's finite
    gain and parasitics): the free response they leave has decayed by the fit window."""
    K = netlist_K()
    K = dict(K, K1=K["K1"] * 1.0005, K5=K["K5"] * 1.002, K6=K["K6"] * 0.998)
    args, want = ideal_record(tmp_path, K)
    got = figures(run_post("filter_fit.py", tmp_path, args))
    for name, value in want.items():
        tol = OFFSET_TOL_MV if name == "offset_mv" else FILTER_TOL_DB
        assert got[name] == pytest.approx(value, abs=tol), name


def test_filter_ac_known_answer_sees_a_free_response(tmp_path):
    """Start phases 10 degrees off leave a free response; read from just after t_on, it moves
    the 500 kHz gain by more than the tolerance."""
    args, want = ideal_record(tmp_path)
    p = deck_params("filter_ac.sp")
    K = netlist_K()
    t_in, t_out = option(args, "--t-in"), option(args, "--t-out")
    stop, _ = deck_tran("filter_ac.sp")
    write_ideal(tmp_path / "filter_ac.txt", K, dict(p, ph1=p["ph1"] + 10.0), t_in, t_out, stop)
    early = args.copy()
    i = early.index("--fit-window")
    early[i + 1] = f"{p['t_on'] + 0.1e-6:.6e}"
    got = figures(run_post("filter_fit.py", tmp_path, early))
    assert abs(got["gain_500k_db"] - want["gain_500k_db"]) > FILTER_TOL_DB


# ---- settle ----

def settle_sequence():
    """v1 of the ideal filter under settle's input, the judged periods, and the post's args."""
    K, p, args = netlist_K(), deck_params("settle.sp"), post_args("settle")
    line = [ln for ln in deck_lines("settle.sp") if ln.lower().startswith("vsig")][0]
    m = re.search(r"pwl\(0 (\S+) \{t_step\} (\S+) \{t_step\+1n\} (\S+)\)", line)
    assert m and m.group(1) == m.group(2), line
    lo, hi = spice_number(m.group(1)), spice_number(m.group(3))
    t_edge, t_final = option(args, "--t-edge"), option(args, "--t-final")
    w0, w1 = option(args, "--window", 2)
    stop, start = deck_tran("settle.sp")
    n = np.arange(int(stop * FCLK) + 1)
    t_in = 47e-9                                     # end of phase 1
    x = np.where(n / FCLK + t_in < p["t_step"], lo, hi)
    x[n / FCLK < p["t_en"]] = 0.0                    # held in reset: nothing integrated
    v1, _ = ideal(K, x)
    judged = n[(n / FCLK + t_edge >= w0 - 1e-12) & (n / FCLK + t_edge <= w1 + 1e-12)]
    assert judged.size and start <= judged[0] / FCLK + t_edge
    assert judged[-1] / FCLK + t_final <= stop
    return K, lo, hi, args, v1, judged


def test_settle_judges_the_full_scale_step_and_both_peaks():
    K, lo, hi, args, v1, judged = settle_sequence()
    assert (lo, hi) == (-FULL_SCALE, FULL_SCALE)
    step_fs = option(args, "--step-fs")
    assert step_fs == pytest.approx(K["K1"] * 2 * FULL_SCALE, rel=1e-9)
    steps = np.diff(v1)[judged - 1]
    assert np.max(np.abs(steps)) >= 0.99 * step_fs
    # v1's largest and least value of the whole run lie in judged periods, and beyond the peak
    # that a full-scale sine gives it
    assert int(np.argmax(v1)) in judged and int(np.argmin(v1)) in judged
    v1_sine_peak = FULL_SCALE * co.peaks(K)[0]
    assert v1.max() >= v1_sine_peak and -v1.min() >= v1_sine_peak


# ---- measure.period_settling ----

def exp_record(spec, edge_in=50e-9, dt=0.1e-9, fclk=FCLK):
    """v1 over len(spec) periods: held, then from each edge e0 e^(-s/tau) about its next value."""
    t = np.round(np.arange(0, len(spec) / fclk, dt), 13)
    y = np.zeros_like(t)
    prev = 0.0
    for k, (nxt, e0, tau) in enumerate(spec):
        s = t - k / fclk
        y = np.where((s >= 0) & (s <= edge_in), prev, y)
        on = (s > edge_in) & (s < 1 / fclk)
        y = np.where(on, nxt + e0 * np.exp(-(s - edge_in) / tau), y)
        prev = nxt
    return t, y


def test_period_settling_known_answer():
    spec = [(0.1, -0.2, 3e-9), (0.05, 0.1, 6e-9), (0.05, 1e-5, 2e-9)]
    t, y = exp_record(spec)
    edges = np.arange(3) / FCLK + 50e-9
    finals = edges + 45e-9
    band = 1.6e-4
    got = ms.period_settling(t, y, edges, finals, band)
    want = [-tau * math.log(band / abs(e0) + math.exp(-45e-9 / tau)) for _, e0, tau in spec[:2]]
    assert got[:2] == pytest.approx(want, rel=2e-3)
    assert got[2] == 0.0                             # never leaves the band
    # the final value is at the end of the phase: read at the middle, the answer changes
    assert ms.period_settling(t, y, edges, finals - 20e-9, band)[1] != pytest.approx(want[1],
                                                                                      rel=2e-3)


def test_period_settling_sign_and_worst_in_either_order():
    spec = [(0.1, -0.2, 3e-9), (0.05, 0.1, 6e-9)]
    flipped = [(-a, -b, c) for a, b, c in spec]
    t, y = exp_record(spec)
    _, yf = exp_record(flipped)
    edges = np.arange(2) / FCLK + 50e-9
    a = ms.period_settling(t, y, edges, edges + 45e-9, 1.6e-4)
    b = ms.period_settling(t, yf, edges, edges + 45e-9, 1.6e-4)
    assert a == pytest.approx(b, rel=1e-9) and a[0] != pytest.approx(a[1], rel=0.05)
    t2, y2 = exp_record(spec[::-1])
    c = ms.period_settling(t2, y2, edges, edges + 45e-9, 1.6e-4)
    assert ms.worst(c, "max") == pytest.approx(ms.worst(a, "max"), rel=1e-6)
    assert int(np.argmax(c)) == 0 and int(np.argmax(a)) == 1


@pytest.mark.parametrize("case", ["nan", "empty", "final_first", "outside", "coarse", "band"])
def test_period_settling_bad_input_raises(case):
    t, y = exp_record([(0.1, -0.2, 3e-9), (0.05, 0.1, 6e-9)])
    edges, finals, band = np.array([50e-9, 150e-9]), np.array([95e-9, 195e-9]), 1.6e-4
    if case == "nan":
        y = y.copy()
        y[100] = np.nan
    elif case == "empty":
        edges, finals = np.array([]), np.array([])
    elif case == "final_first":
        edges, finals = finals, edges
    elif case == "outside":
        edges, finals = edges + 100e-9, finals + 100e-9
    elif case == "coarse":
        t, y = t[::500], y[::500]
    elif case == "band":
        band = 0.0
    with pytest.raises(ValueError):
        ms.period_settling(t, y, edges, finals, band)
