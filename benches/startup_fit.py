#!/usr/bin/env python3
"""Post script of startup: each signal's start-up time and t_ready_us, the latest of them."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True      # no __pycache__ among the benches
from filter_fit import period_times  # noqa: E402  (this script's own folder)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

MIN_SAMPLES = 10
NAME = re.compile(r"[A-Za-z0-9_]+")


def settled_from(times, y, band):
    """Time of the first sample of the last run within band of y[-1]; 0 if y never leaves it."""
    outside = np.flatnonzero(np.abs(y - y[-1]) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= len(y) - 2:
        raise ValueError(f"outside its band at {times[-2] * 1e6:.6g} us, one period before the "
                         f"end: not settled in the record")
    return float(times[outside[-1] + 1])


def bands(names, default_mv, overrides):
    """Band in V of each name: default_mv, or NAME=MV from overrides."""
    if not (math.isfinite(default_mv) and default_mv > 0):
        raise ValueError(f"--band-mv {default_mv:g} must be positive")
    out = dict.fromkeys(names, default_mv * 1e-3)
    seen = set()
    for spec in overrides:
        name, sep, text = spec.partition("=")
        if not sep or name not in out:
            raise ValueError(f"--band {spec!r}: expected NAME=MV with NAME one of --names")
        if name in seen:
            raise ValueError(f"--band {spec!r}: {name} given twice")
        seen.add(name)
        mv = float(text)
        if not (math.isfinite(mv) and mv > 0):
            raise ValueError(f"--band {spec!r}: the band must be positive")
        out[name] = mv * 1e-3
    return out


def rail_margin(y, vdd):
    """Least distance of y to 0 or to vdd (a value, or a record beside y), V; negative once y
    passes a rail."""
    y = np.asarray(y, dtype=float)
    if y.size == 0 or not np.all(np.isfinite(y)):
        raise ValueError("empty record or NaN")
    return float(min(y.min(), np.min(vdd - y)))


def ready_rise(t, y, vdd, t_valid=None):
    """First time y rises through vdd/2 (vdd a value or a record beside y), interpolated, judged
    from t_valid (the supply valid) on; raises if y is high then, never rises, or falls back
    below vdd/2 after."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    half = np.broadcast_to(np.asarray(vdd, dtype=float) / 2, y.shape)
    if t_valid is not None:
        keep = t >= t_valid
        t, y, half = t[keep], y[keep], half[keep]
    if y.size < 2 or not (np.all(np.isfinite(y)) and np.all(np.isfinite(half))):
        raise ValueError("ready: empty record or NaN")
    high = y > half
    up = np.flatnonzero(~high[:-1] & high[1:])
    if high[0]:
        raise ValueError(f"ready is high at the record's start ({t[0] * 1e6:.6g} us)")
    if up.size == 0:
        raise ValueError("ready never rises through half the supply in the record")
    k = up[0]
    if not np.all(high[k + 1:]):
        drop = k + 1 + np.flatnonzero(~high[k + 1:])[0]
        raise ValueError(f"ready falls back below half the supply at {t[drop] * 1e6:.6g} us")
    e0, e1 = y[k] - half[k], y[k + 1] - half[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * (-e0) / (e1 - e0))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="startup.txt")
    p.add_argument("--names", nargs="+", required=True, help="one name a vector, column order")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-phase", type=float, required=True, help="sample time in a period, s")
    p.add_argument("--band-mv", type=float, default=2.0, help="settling band, mV")
    p.add_argument("--band", action="append", default=[], metavar="NAME=MV",
                   help="settling band of one signal, mV")
    p.add_argument("--t-end", type=float, help="last sample time, s (default: the record's end)")
    p.add_argument("--off-rails", nargs="+", default=[], metavar="NAME",
                   help="signals that must stay off both rails from --t-valid on")
    p.add_argument("--t-valid", type=float, help="time the supply is valid, s")
    p.add_argument("--vdd", help="supply: a value in V, or the name of its signal in --names")
    p.add_argument("--rail-mv", type=float, default=50.0, help="least distance to a rail, mV")
    p.add_argument("--ready", metavar="NAME", help="the ready pin, one of --names")
    a = p.parse_args(argv)
    if a.ready is not None and (a.ready not in a.names or a.vdd is None or a.vdd == a.ready
                                or a.ready in a.off_rails):
        raise ValueError("--ready must name a vector of --names, none of --off-rails, with --vdd")
    if a.off_rails and (a.t_valid is None or a.vdd is None):
        raise ValueError("--off-rails needs --t-valid and --vdd")
    unknown = [n for n in a.off_rails if n not in a.names]
    if unknown:
        raise ValueError(f"--off-rails {', '.join(unknown)}: not in --names")
    for name in a.names:
        if not NAME.fullmatch(name) or name == "ready":
            raise ValueError(f"--names {name!r}: letters, digits and '_' only, not 'ready'")
    if len(set(a.names)) != len(a.names):
        raise ValueError("a name is given twice in --names")
    if not (math.isfinite(a.fclk) and a.fclk > 0):
        raise ValueError("--fclk must be positive")
    if not 0 <= a.t_phase < 1 / a.fclk:
        raise ValueError(f"--t-phase {a.t_phase:.6g} lies outside one clock period")
    band = bands(a.names, a.band_mv, a.band)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 2 * len(a.names))
    t = d[:, 0]
    t_end = t[-1] if a.t_end is None else a.t_end
    if not t[0] < t_end <= t[-1]:
        raise ValueError(f"--t-end {t_end:.6g} outside the record {t[0]:.6g} .. {t[-1]:.6g}")
    times = period_times(a.fclk, a.t_phase, t[0], t_end)
    if len(times) < MIN_SAMPLES:
        raise ValueError(f"{len(times)} clock periods in the record, need {MIN_SAMPLES}")

    settled = {}
    for k, name in enumerate(a.names):
        if name == a.ready:
            continue
        y = measure.sample(t, d[:, 2 * k + 1], times)
        try:
            settled[name] = settled_from(times, y, band[name])
        except ValueError as exc:
            raise ValueError(f"{name}: {exc}") from None
    margin = None
    if a.off_rails:
        keep = (t >= a.t_valid) & (t <= t_end)
        if keep.sum() < MIN_SAMPLES:
            raise ValueError(f"--t-valid {a.t_valid:.6g}: under {MIN_SAMPLES} points after it")
        if a.vdd in a.names:
            vdd = d[keep, 2 * a.names.index(a.vdd) + 1]
        else:
            vdd = float(a.vdd)
        if np.any(np.asarray(vdd) <= 0):
            raise ValueError("--vdd must be positive")
        worst_at = {n: rail_margin(d[keep, 2 * a.names.index(n) + 1], vdd) for n in a.off_rails}
        margin = measure.worst(worst_at.values(), "min")
        if margin * 1e3 < a.rail_mv:
            low = sorted(n for n, m in worst_at.items() if m * 1e3 < a.rail_mv)
            raise ValueError(f"{', '.join(low)} come within {margin * 1e3:.4g} mV of a rail after "
                             f"--t-valid (least allowed {a.rail_mv:g} mV)")
    t_ready = measure.worst(settled.values(), "max")
    t_pin = None
    if a.ready is not None:
        upto = t <= t_end
        vdd = (d[upto, 2 * a.names.index(a.vdd) + 1] if a.vdd in a.names else float(a.vdd))
        t_pin = ready_rise(t[upto], d[upto, 2 * a.names.index(a.ready) + 1], vdd, a.t_valid)
        if t_pin < t_ready:
            late = sorted(n for n, ts in settled.items() if ts > t_pin)
            raise ValueError(f"ready rises at {t_pin * 1e6:.6g} us, before {', '.join(late)} "
                             f"settled (t_ready_us {t_ready * 1e6:.6g})")
    for name, ts in settled.items():
        print(f"t_{name}_us = {ts * 1e6:.6g}")
    print(f"t_ready_us = {t_ready * 1e6:.6g}")
    if t_pin is not None:
        print(f"t_ready_pin_us = {t_pin * 1e6:.6g}")
    if margin is not None:
        print(f"rail_margin_mv = {margin * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"startup_fit: {exc}", file=sys.stderr)
        sys.exit(1)
