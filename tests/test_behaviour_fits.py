"""Tests of the behaviour benches' post scripts (supply_fit, overload_fit, kick_fit,
reenable_fit) on records written here with known answers, and on inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "model"))
import coefficients  # noqa: E402
from test_fits import figures, run  # noqa: E402

T = 100e-9
K = coefficients.counts_to_K(coefficients.netlist_counts(REPO / "cells" / "ariboost.spice"))


def write(path, t, vectors):
    cols = []
    for v in vectors:
        cols += [t, np.broadcast_to(v, t.shape)]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


# ---- supply_fit ----

F_RIP = 100e3
SUPPLY_ARGS = ["--t-out", "95e-9", "--f-rip", "100e3", "--window", "2.3e-6", "12.3e-6"]


def supply_record(folder, diff=10e-6, cm=5e-3, cm_phase=0.1, vcm=5e-3):
    t = np.arange(0, 12.4e-6, 5e-9)
    w = 2 * np.pi * F_RIP * t
    write(folder / "supply_rej.txt", t,
          [1.2 + 10e-3 * np.sin(w), 1e-3 + diff * np.sin(w + 0.7),
           0.6 + cm * np.sin(w + cm_phase), 0.6 + vcm * np.sin(w)])


def test_supply_fit_known_answer(tmp_path):
    supply_record(tmp_path)
    got = figures(run("supply_fit.py", tmp_path, SUPPLY_ARGS))
    assert got["psrr_diff_db"] == pytest.approx(60.0, abs=0.01)
    assert got["psrr_cm_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert got["cm_phase_deg"] == pytest.approx(math.degrees(0.1), abs=0.05)
    assert got["vcm_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert got["vsup_ripple_mv"] == pytest.approx(10.0, abs=0.01)


def test_supply_fit_twice_the_ripple_and_a_swapped_sign(tmp_path):
    supply_record(tmp_path, diff=20e-6, cm=-5e-3)
    got = figures(run("supply_fit.py", tmp_path, SUPPLY_ARGS))
    assert got["psrr_diff_db"] == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)
    assert abs(got["cm_phase_deg"]) == pytest.approx(180 - math.degrees(0.1), abs=0.05)


@pytest.mark.parametrize("args", [
    ["--t-out", "95e-9", "--f-rip", "100e3", "--window", "2.3e-6", "11.3e-6"],   # 0.9 periods
    ["--t-out", "95e-9", "--f-rip", "30e3", "--window", "2.3e-6", "12.3e-6"],    # not coherent
    ["--t-out", "120e-9", "--f-rip", "100e3", "--window", "2.3e-6", "12.3e-6"],  # outside a period
    ["--t-out", "95e-9", "--f-rip", "100e3", "--window", "2.3e-6", "22.3e-6"],   # past the record
])
def test_supply_fit_bad_arguments_fail(tmp_path, args):
    supply_record(tmp_path)
    assert run("supply_fit.py", tmp_path, args).returncode != 0


def test_supply_fit_no_ripple_missing_and_garbled_fail(tmp_path):
    assert run("supply_fit.py", tmp_path, SUPPLY_ARGS).returncode != 0        # missing
    t = np.arange(0, 12.4e-6, 5e-9)
    write(tmp_path / "supply_rej.txt", t, [1.2, 1e-3, 0.6, 0.6])
    assert run("supply_fit.py", tmp_path, SUPPLY_ARGS).returncode != 0        # no ripple
    supply_record(tmp_path)
    lines = (tmp_path / "supply_rej.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "supply_rej.txt").write_text("\n".join(lines) + "\n")
    assert run("supply_fit.py", tmp_path, SUPPLY_ARGS).returncode != 0        # garbled
    supply_record(tmp_path)
    lines = (tmp_path / "supply_rej.txt").read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:6])
    (tmp_path / "supply_rej.txt").write_text("\n".join(lines) + "\n")
    assert run("supply_fit.py", tmp_path, SUPPLY_ARGS).returncode != 0        # short row


# ---- overload_fit ----

N_RUN, N_OV, N_BACK, N_END = 3, 33, 53, 110       # run, overload on, back to full scale, end
OVERLOAD_ARGS = ["--t-in", "47e-9", "--t-out", "95e-9", "--fs", "0.4", "--band-mv", "4",
                 "--ref-window", "0.6e-6", "3.3e-6", "--netlist", "cells/ariboost.spice",
                 "--names", "vid", "v1d", "vod", "cm1", "fold1p"]


def overload_record(folder, shift=0, sign=1.0, tail=0.1, latch=0.0):
    """Per-period samples of the ideal biquad, in reset until N_RUN, with tail x e^(-k/10) added
    to vod k periods after the overload, and latch added to fold1p from the overload on."""
    x = np.where((np.arange(N_END) >= N_OV) & (np.arange(N_END) < N_BACK), 0.8, 0.4)
    y, v = np.zeros(N_END), np.zeros(N_END)
    for n in range(N_RUN, N_END):
        y[n] = (y[n - 1] + K["K5"] * v[n - 1]) / (1 + K["K6"])
        v[n] = v[n - 1] + K["K1"] * x[n] - K["K4"] * y[n]
    k = np.arange(N_END) - N_BACK
    y = y + np.where(k >= 0, tail * np.exp(-np.maximum(k, 0) / 10), 0.0)
    x_rec = sign * np.roll(x, shift)
    rows = np.array([10e-9, 47e-9, 60e-9, 95e-9])
    t = (np.arange(N_END)[:, None] * T + rows).ravel()
    per = np.repeat(np.arange(N_END), 4)
    fold = 0.5 + 0.05 * x[per] + np.where(per >= N_OV, latch, 0.0)
    cm = 1e-3 * np.exp(-per / 5.0)
    write(folder / "overload.txt", t, [x_rec[per], v[per], y[per], cm, fold])


def test_overload_fit_known_answer(tmp_path):
    overload_record(tmp_path)
    got = figures(run("overload_fit.py", tmp_path, OVERLOAD_ARGS))
    # 0.1 e^(-k/10) <= 4 mV from k = 33; the one-period error 0.1 (e^-0.1 - 1/(1+K6))
    # e^(-(k-1)/10) <= 1 mV from k = 34
    assert got["t_rec_us"] == pytest.approx(3.3, abs=1e-9)
    assert got["t_step_us"] == pytest.approx(3.4, abs=1e-9)
    assert got["drift_max_mv"] == pytest.approx(0.0, abs=0.01)
    assert got["t_fold1p_us"] == pytest.approx(0.0, abs=1e-9)
    assert 0.81 < got["ideal_peak_v"] < 0.83          # the step to 0.8 V overshoots by 4 %
    assert got["vod_peak_v"] > got["ideal_peak_v"]      # the tail of the period after it


def test_overload_fit_slower_tail_takes_longer(tmp_path):
    overload_record(tmp_path, tail=0.2)            # twice the error: 10 ln 2 = 6.9 periods more
    got = figures(run("overload_fit.py", tmp_path, OVERLOAD_ARGS))
    assert got["t_rec_us"] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("kw", [{"shift": 1}, {"sign": -1.0}, {"latch": 0.01},
                                {"tail": 10.0}])
def test_overload_fit_wrong_records_fail(tmp_path, kw):
    overload_record(tmp_path, **kw)       # input a period late, input sign swapped, a node
    assert run("overload_fit.py", tmp_path, OVERLOAD_ARGS).returncode != 0   # latched, no end


def test_overload_fit_missing_garbled_and_no_overload_fail(tmp_path):
    assert run("overload_fit.py", tmp_path, OVERLOAD_ARGS).returncode != 0
    overload_record(tmp_path)
    args = [a if a != "0.4" else "0.8" for a in OVERLOAD_ARGS]            # nothing beyond
    assert run("overload_fit.py", tmp_path, args).returncode != 0
    text = (tmp_path / "overload.txt").read_text().splitlines()
    text[100] = text[100] + " nan"
    (tmp_path / "overload.txt").write_text("\n".join(text) + "\n")
    assert run("overload_fit.py", tmp_path, OVERLOAD_ARGS).returncode != 0


# ---- kick_fit ----

KICK_ARGS = ["--vectors", "2", "--t-hold", "96e-9", "--t-held", "45e-9", "--t-final", "95e-9",
             "--window", "0.9e-6", "2.75e-6"]
LEVELS = [0.0, -0.05, 0.037, 0.0, 0.06, -0.027, -0.03, 0.02, 0.0, 0.01, -0.04, 0.047, 0.0,
          0.0, -0.03, 0.03, 0.0, 0.02, -0.02, 0.01, 0.0, 0.015, -0.015, 0.0, 0.0, 0.0, 0.0,
          0.0, 0.0, 0.0]


def kick_record(folder, ratio=0.45, tau=2e-9, with_other=True):
    """v1 moves to LEVELS[n] from 50 ns of period n (tau 3 ns); at 97 ns it is kicked by ratio
    times that step, which decays with tau."""
    t = np.arange(0.8e-6, 2.8e-6, 0.1e-9)
    n = np.floor(t / T + 1e-9).astype(int)
    ph = t - n * T
    lv = np.array(LEVELS)
    new, old = lv[n], lv[n - 1]
    prev = lv[n - 2]
    moving = ph >= 50e-9
    v = np.where(moving, new + (old - new) * np.exp(-np.maximum(ph - 50e-9, 0) / 3e-9), old)
    # the kick of the step before, left over from the previous period's 97 ns edge
    k_prev = ratio * (old - prev) * np.exp(-(ph + T - 97e-9) / tau)
    k_now = np.where(ph >= 97e-9, ratio * (new - old) * np.exp(-np.maximum(ph - 97e-9, 0) / tau),
                     0.0)
    v = v + np.where(ph < 50e-9, k_prev, 0.0) + k_now
    write(folder / "settle.txt", t, [v, 0.5] if with_other else [v])


def test_kick_fit_known_answer(tmp_path):
    kick_record(tmp_path)
    got = figures(run("kick_fit.py", tmp_path, KICK_ARGS))
    step = 0.087                                   # the largest step, 0.047 - (-0.04)
    assert got["step_mv"] == pytest.approx(87.0, abs=0.01)
    assert got["kick_ratio"] == pytest.approx(0.45, abs=0.002)
    assert abs(got["kick_mv"]) == pytest.approx(0.45 * step * 1e3, abs=0.1)
    # 1 ns from the edge to the kick, then 2 ns x ln(kick / 0.16 mV)
    assert got["t_kick_ns"] == pytest.approx(1 + 2 * math.log(0.45 * step / 0.16e-3), abs=0.05)
    assert got["held_shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_kick_fit_swapped_sign_and_slower_recovery(tmp_path):
    kick_record(tmp_path, ratio=-0.45, tau=4e-9)
    got = figures(run("kick_fit.py", tmp_path, KICK_ARGS))
    assert got["kick_ratio"] == pytest.approx(-0.45, abs=0.002)
    assert got["t_kick_ns"] == pytest.approx(1 + 4 * math.log(0.45 * 0.087 / 0.16e-3), abs=0.1)


def test_kick_fit_bad_inputs_fail(tmp_path):
    assert run("kick_fit.py", tmp_path, KICK_ARGS).returncode != 0            # missing
    kick_record(tmp_path, with_other=False)
    assert run("kick_fit.py", tmp_path, KICK_ARGS).returncode != 0            # one vector, not 2
    kick_record(tmp_path)
    bad = list(KICK_ARGS)
    bad[bad.index("--t-held") + 1] = "96e-9"                                   # held after final
    assert run("kick_fit.py", tmp_path, bad).returncode != 0
    flat = list(KICK_ARGS) + ["--min-step-mv", "100"]                          # no step judged
    assert run("kick_fit.py", tmp_path, flat).returncode != 0


# ---- reenable_fit ----

STATED = "Counting edges, the reset ends on edge 18 and ready rises on edge 82 after en.\n"
EN = (0.45e-6, 5.45e-6, 6.05e-6, 14.45e-6)


def reenable_record(folder, run_edge=18, ready_edge=82, ready2_edge=None, fall_delay=1e-9,
                    reset=0.0, restart=True):
    t = np.arange(0, 14.7e-6, 0.25e-9)
    ph = t % T
    phi1 = np.where((ph >= 0.5e-9) & (ph < 47.5e-9), 1.2, 0.0)
    edges = np.arange(200) * T + 0.5e-9
    en = np.where(((t >= EN[0]) & (t < EN[1])) | ((t >= EN[2]) & (t < EN[3])), 1.2, 0.0)

    def edge_after(t_en, k):
        return edges[edges > t_en][k - 1] + 0.3e-9
    first = EN[0] if restart else EN[0]
    run_on = [edge_after(first, run_edge), edge_after(EN[2] if restart else EN[0], run_edge)]
    rdy_on = edge_after(EN[2], ready2_edge or ready_edge)
    run = np.where(((t >= run_on[0]) & (t < EN[1] + fall_delay))
                   | ((t >= run_on[1]) & (t < EN[3] + fall_delay)), 1.2, 0.0)
    ready = np.where((t >= rdy_on) & (t < EN[3] + fall_delay), 1.2, 0.0)
    in_reset = (run < 0.6) & (t > 1e-6)
    # in reset, a 10 mV kick in the first 5 ns of each phase, gone by the phase's end
    glitch = np.where((ph % 50e-9) < 5e-9, 0.01, 0.0)
    vod = np.where(in_reset, reset + glitch, 0.1)
    write(folder / "reenable.txt", t, [1.2, en, phi1, run, ready, vod, 0.5 * vod])
    (folder / "stated.md").write_text(STATED)


def reenable_args(folder):
    return ["--stated", str(folder / "stated.md")]


def test_reenable_fit_known_answer(tmp_path):
    reenable_record(tmp_path)
    got = figures(run("reenable_fit.py", tmp_path, reenable_args(tmp_path)))
    assert got["run1_edge"] == 18 and got["run2_edge"] == 18 and got["ready2_edge"] == 82
    for name in ("fall1_run_ns", "fall2_run_ns", "fall2_ready_ns"):
        assert got[name] == pytest.approx(1.0, abs=0.2), name
    assert got["reset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kw", [{"ready2_edge": 83}, {"ready2_edge": 81}, {"run_edge": 17},
                                {"fall_delay": 150e-9}, {"reset": 0.02}, {"restart": False}])
def test_reenable_fit_wrong_behaviour_fails(tmp_path, kw):
    reenable_record(tmp_path, **kw)
    assert run("reenable_fit.py", tmp_path, reenable_args(tmp_path)).returncode != 0


def test_reenable_fit_missing_inputs_fail(tmp_path):
    assert run("reenable_fit.py", tmp_path, reenable_args(tmp_path)).returncode != 0
    reenable_record(tmp_path)
    (tmp_path / "stated.md").write_text("ready rises late\n")
    assert run("reenable_fit.py", tmp_path, reenable_args(tmp_path)).returncode != 0
    reenable_record(tmp_path)
    (tmp_path / "reenable.txt").write_text("garbled\n1 2 3\n")
    assert run("reenable_fit.py", tmp_path, reenable_args(tmp_path)).returncode != 0


def test_reenable_fit_reads_the_datasheet():
    text = (REPO / "doc" / "datasheet.md").read_text()
    assert "the reset ends on edge" in " ".join(text.split())
