#!/usr/bin/env python3
"""Post script of reenable: ctrl's count restarts from zero when en falls and rises again."""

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

NAMES = ("vdd", "en", "phi1", "run", "ready", "vod", "v1d")
STATED = re.compile(r"the reset ends on edge (\d+) and ready rises on edge (\d+)")


def stated_edges(path):
    """(run edge, ready edge) from the datasheet's sentence; raises unless it is there once."""
    text = " ".join(Path(path).read_text(encoding="utf-8").split())
    found = STATED.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} sentences 'the reset ends on edge N and ready "
                         "rises on edge M', need one")
    run, ready = (int(v) for v in found[0])
    if not 0 < run < ready:
        raise ValueError(f"{path}: stated edges {run} and {ready} out of order")
    return run, ready


def crossings(t, y, level):
    """Times of rising and of falling crossings of y through level (a value or a record),
    interpolated."""
    e = y - level
    up = np.flatnonzero((e[:-1] <= 0) & (e[1:] > 0))
    down = np.flatnonzero((e[:-1] > 0) & (e[1:] <= 0))

    def at(i):
        return t[i] + (t[i + 1] - t[i]) * (-e[i]) / (e[i + 1] - e[i])
    return np.array([at(i) for i in up]), np.array([at(i) for i in down])


def edge_of(t_event, t_start, clk_rises):
    """Number of the clock edge last before t_event, counting the first after t_start as 1."""
    n = int(np.count_nonzero((clk_rises > t_start) & (clk_rises < t_event)))
    if n == 0:
        raise ValueError(f"no clock edge between {t_start * 1e6:.6g} and {t_event * 1e6:.6g} us")
    return n


def level_at(t, y, when):
    return float(np.interp(when, t, y))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="reenable.txt")
    p.add_argument("--stated", required=True, help="document that states the edges")
    p.add_argument("--reset-mv", type=float, default=5.0, help="reset band, mV")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-out", type=float, default=95e-9, help="end of phase 2 in a period, s")
    a = p.parse_args(argv)
    if not (math.isfinite(a.reset_mv) and a.reset_mv > 0):
        raise ValueError("--reset-mv must be positive")
    if not (math.isfinite(a.fclk) and a.fclk > 0 and 0 <= a.t_out < 1 / a.fclk):
        raise ValueError("--fclk must be positive and --t-out within one clock period")
    run_edge, ready_edge = stated_edges(a.stated)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 2 * len(NAMES))
    t = d[:, 0]
    v = {n: d[:, 2 * k + 1] for k, n in enumerate(NAMES)}
    if np.min(v["vdd"]) <= 0:
        raise ValueError("the supply is not positive throughout the record")
    half = v["vdd"] / 2
    en_up, en_down = crossings(t, v["en"], half)
    clk, _ = crossings(t, v["phi1"], half)
    run_up, run_down = crossings(t, v["run"], half)
    rdy_up, rdy_down = crossings(t, v["ready"], half)
    if v["en"][0] > half[0] or v["run"][0] > half[0] or v["ready"][0] > half[0]:
        raise ValueError("en, run or ready is high at the record's start")
    if len(en_up) != 2 or len(en_down) != 2 or not (en_up[0] < en_down[0] < en_up[1] < en_down[1]):
        raise ValueError(f"en rises {len(en_up)} and falls {len(en_down)} times: expected rise, "
                         "fall, rise, fall")
    if len(clk) < ready_edge + 2:
        raise ValueError(f"{len(clk)} rising phi1 edges in the record: too few")
    period = float(np.median(np.diff(clk)))

    # first enable, cut in the middle of the count
    if len(run_up) != 2 or len(run_down) != 2:
        raise ValueError(f"run rises {len(run_up)} and falls {len(run_down)} times, expected 2 "
                         "each")
    if not en_up[0] < run_up[0] < en_down[0]:
        raise ValueError("run does not rise while en is first high")
    run1 = edge_of(run_up[0], en_up[0], clk)
    if len(rdy_up) != 1 or len(rdy_down) != 1:
        raise ValueError(f"ready rises {len(rdy_up)} and falls {len(rdy_down)} times, expected "
                         "once")
    if not rdy_up[0] > en_up[1]:
        raise ValueError(f"ready rises at {rdy_up[0] * 1e6:.6g} us, before en's second rise: the "
                         "count went on through en's fall")
    fall1 = run_down[0] - en_down[0]
    if not 0 <= fall1 < period:
        raise ValueError(f"run falls {fall1 * 1e9:.4g} ns after en's first fall: not at once")
    # the filter in reset while en is low
    low = period_times(a.fclk, a.t_out, (en_down[0] + en_up[1]) / 2, en_up[1])
    if low.size < 2:
        raise ValueError(f"{low.size} periods in the second half of en's low time, need 2")
    reset = max(np.max(np.abs(measure.sample(t, v["vod"], low))),
                np.max(np.abs(measure.sample(t, v["v1d"], low))))
    before = abs(level_at(t, v["vod"], en_down[0]))
    if before < 2 * a.reset_mv * 1e-3:
        raise ValueError(f"vod is {before * 1e3:.4g} mV when en falls: no signal to reset")
    if reset > a.reset_mv * 1e-3:
        raise ValueError(f"vod or v1d {reset * 1e3:.4g} mV while en is low: not held in reset")

    # second enable, counted from its own rise
    if not en_up[1] < run_up[1] < rdy_up[0] < en_down[1]:
        raise ValueError("run and ready do not rise in order while en is high again")
    run2 = edge_of(run_up[1], en_up[1], clk)
    ready2 = edge_of(rdy_up[0], en_up[1], clk)
    fall2_run = run_down[1] - en_down[1]
    fall2_ready = rdy_down[0] - en_down[1]
    for name, dt in (("run", fall2_run), ("ready", fall2_ready)):
        if not 0 <= dt < period:
            raise ValueError(f"{name} falls {dt * 1e9:.4g} ns after en's second fall: not at once")
    for name, got, want in (("run after the first rise", run1, run_edge),
                            ("run after the second rise", run2, run_edge),
                            ("ready after the second rise", ready2, ready_edge)):
        if got != want:
            raise ValueError(f"{name} on edge {got}, stated {want}")

    print(f"run1_edge = {run1}")
    print(f"run2_edge = {run2}")
    print(f"ready2_edge = {ready2}")
    print(f"fall1_run_ns = {fall1 * 1e9:.6g}")
    print(f"fall2_run_ns = {fall2_run * 1e9:.6g}")
    print(f"fall2_ready_ns = {fall2_ready * 1e9:.6g}")
    print(f"reset_mv = {reset * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"reenable_fit: {exc}", file=sys.stderr)
        sys.exit(1)
