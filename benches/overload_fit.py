#!/usr/bin/env python3
"""Post script of overload: recovery of the filter after an input beyond full scale."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True      # no __pycache__ among the benches
from filter_fit import period_times  # noqa: E402  (this script's own folder)
from startup_fit import settled_from  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import coefficients  # noqa: E402
import measure  # noqa: E402

OVER, UNDER = 1.25, 1.05    # overload threshold and largest normal input, in full scales
MIN_AFTER = 10              # periods after the overload
LEVEL_PERIODS = 10          # a watched node's level: its mean over the last of --ref-window


def ideal(x, y0, v0, K):
    """y(n), v1(n) of the ideal biquad for inputs x(1..), from y(0) = y0, v1(0) = v0."""
    y, v = np.empty(len(x) + 1), np.empty(len(x) + 1)
    y[0], v[0] = y0, v0
    for n, xn in enumerate(x, 1):
        y[n] = (y[n - 1] + K["K5"] * v[n - 1]) / (1 + K["K6"])
        v[n] = v[n - 1] + K["K1"] * xn - K["K4"] * y[n]
    return y, v


def overload_span(x, fs, first):
    """Indices (i0, i1) of the first and last period beyond OVER fs, from index first on; raises
    when there is none, it is not one run, or a period before it lies beyond UNDER fs."""
    over = np.flatnonzero(np.abs(x) > OVER * fs)
    over = over[over >= first]
    if over.size == 0:
        raise ValueError(f"no input beyond {OVER:g} x --fs after --ref-window: no overload")
    i0, i1 = int(over[0]), int(over[-1])
    if over.size != i1 - i0 + 1:
        raise ValueError("the input leaves and re-enters the overload: one overload expected")
    if np.any(np.abs(x[:i0]) > UNDER * fs):
        raise ValueError(f"input beyond {UNDER:g} x --fs before the overload")
    return i0, i1


def recovery(err, band):
    """Periods after index 0 until |err| stays within band; raises if it never does."""
    outside = np.flatnonzero(np.abs(err) > band)
    if outside.size == 0:
        return 0
    if outside[-1] >= len(err) - 2:
        raise ValueError("still outside its band at the record's end")
    return int(outside[-1] + 1)


def judged_recovery(before, after, band, what):
    """Periods after the overload until err stays in band; err must hold it before."""
    if np.max(np.abs(before)) > band:
        raise ValueError(f"{what} leaves its band before the overload: the record and the "
                         "difference equations disagree (sample times, counts)")
    try:
        return recovery(after, band)
    except ValueError as exc:
        raise ValueError(f"{what}: {exc}") from None


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="overload.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-in", type=float, required=True, help="input sample time in a period, s")
    p.add_argument("--t-out", type=float, required=True, help="output sample time in a period, s")
    p.add_argument("--fs", type=float, required=True, help="full scale, differential peak, V")
    p.add_argument("--band-mv", type=float, required=True, help="band about the ideal, mV")
    p.add_argument("--step-band-mv", type=float, default=1.0, help="band of the one-period "
                   "prediction, mV")
    p.add_argument("--watch-mv", type=float, default=2.0, help="band of the watched nodes, mV")
    p.add_argument("--ref-window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    p.add_argument("--netlist", required=True, help="netlist with the unit counts")
    p.add_argument("--names", nargs="+", required=True, help="one name a vector, column order")
    a = p.parse_args(argv)
    period = 1 / a.fclk
    for name, tp in (("--t-in", a.t_in), ("--t-out", a.t_out)):
        if not 0 <= tp < period:
            raise ValueError(f"{name} {tp:.6g} lies outside one clock period")
    if not a.t_in < a.t_out:
        raise ValueError("--t-in must come before --t-out in the period")
    for name, v in (("--fs", a.fs), ("--band-mv", a.band_mv), ("--step-band-mv", a.step_band_mv),
                    ("--watch-mv", a.watch_mv)):
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be positive")
    if len(set(a.names)) != len(a.names):
        raise ValueError("a name is given twice in --names")
    missing = [n for n in ("vid", "v1d", "vod") if n not in a.names]
    if missing:
        raise ValueError(f"--names lacks {', '.join(missing)}")
    K = coefficients.counts_to_K(coefficients.netlist_counts(a.netlist))

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 2 * len(a.names))
    t = d[:, 0]
    col = {n: d[:, 2 * k + 1] for k, n in enumerate(a.names)}
    # period n: input at n T + t_in, outputs at n T + t_out
    t_out = period_times(a.fclk, a.t_out, t[0], t[-1])
    t_in = t_out - (a.t_out - a.t_in)
    if t_in[0] < t[0]:
        t_in, t_out = t_in[1:], t_out[1:]
    x = measure.sample(t, col["vid"], t_in)
    y = measure.sample(t, col["vod"], t_out)
    v1 = measure.sample(t, col["v1d"], t_out)

    r0, r1 = a.ref_window
    ref = np.flatnonzero((t_out >= r0) & (t_out <= r1))
    if ref.size < LEVEL_PERIODS:
        raise ValueError(f"--ref-window {r0:.6g} .. {r1:.6g} holds {ref.size} periods, need "
                         f"{LEVEL_PERIODS}")
    n0 = int(ref[-1])
    i0, i1 = overload_span(x, a.fs, n0 + 1)
    if len(x) - i1 - 1 < MIN_AFTER:
        raise ValueError(f"{len(x) - i1 - 1} periods after the overload, need {MIN_AFTER}")

    y_id, _ = ideal(x[n0 + 1:], y[n0], v1[n0], K)
    err = y[n0:] - y_id
    after = i1 + 1 - n0                       # index of the first period after the overload
    band = a.band_mv * 1e-3
    k_rec = judged_recovery(err[:i0 - n0], err[after:], band, "vod against the ideal")

    # one-period prediction from the circuit's own state
    y_next = (y[:-1] + K["K5"] * v1[:-1]) / (1 + K["K6"])
    v_next = v1[:-1] + K["K1"] * x[1:] - K["K4"] * y_next
    e_step = np.maximum(np.abs(y[1:] - y_next), np.abs(v1[1:] - v_next))   # e_step[n]: n -> n+1
    sband = a.step_band_mv * 1e-3
    k_step = judged_recovery(e_step[n0 - ref.size + 1:i0 - 1], e_step[i1:], sband,
                             "one-period prediction")

    watch_mv = a.watch_mv * 1e-3
    settled, drift = {}, []
    times_after = t_out[i1 + 1:]
    for name in a.names:
        if name in ("vid", "v1d", "vod"):
            continue
        s = measure.sample(t, col[name], t_out)
        level = float(np.mean(s[ref[-LEVEL_PERIODS:]]))
        left = abs(float(np.mean(s[-5:])) - level)
        drift.append(left)
        if left > watch_mv:
            raise ValueError(f"{name} ends {left * 1e3:.4g} mV from its level before the "
                             f"overload (band {a.watch_mv:g} mV): latched or not recovered")
        tail = s[i1 + 1:]
        shifted = np.concatenate((tail, [level]))   # judged against its level before
        try:
            ts = settled_from(np.append(times_after, times_after[-1] + period), shifted, watch_mv)
        except ValueError as exc:
            raise ValueError(f"{name}: {exc}") from None
        settled[name] = max(0.0, ts - t_out[i1]) if ts else 0.0

    print(f"t_rec_us = {k_rec * period * 1e6:.6g}")
    print(f"t_step_us = {k_step * period * 1e6:.6g}")
    for name, ts in settled.items():
        print(f"t_{name}_us = {ts * 1e6:.6g}")
    print(f"drift_max_mv = {max(drift) * 1e3:.6g}")
    print(f"vod_peak_v = {np.max(np.abs(y[i0:i1 + 2])):.6g}")
    print(f"ideal_peak_v = {np.max(np.abs(y_id[i0 - n0:i1 + 2 - n0])):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"overload_fit: {exc}", file=sys.stderr)
        sys.exit(1)
