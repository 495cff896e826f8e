#!/usr/bin/env python3
"""Post script of kick: integrator 1's output v1 at the start of its hold phase."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True      # no __pycache__ among the benches
from filter_fit import period_times  # noqa: E402  (this script's own folder)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

KICK_SPAN = 20e-9


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="settle.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-final", type=float, required=True,
                   help="end of the transfer, s in a period")
    p.add_argument("--t-hold", type=float, required=True, help="hold-phase edge, s in a period")
    p.add_argument("--t-held", type=float, required=True,
                   help="end of the hold phase, s in a period")
    p.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    p.add_argument("--vectors", type=int, required=True, help="vectors in the file, v1d first")
    p.add_argument("--band-mv", type=float, default=0.16, help="recovery band, mV")
    p.add_argument("--min-step-mv", type=float, default=20.0, help="least step judged, mV")
    a = p.parse_args(argv)
    period = 1 / a.fclk
    if not (0 <= a.t_held < a.t_final < period and 0 <= a.t_hold < period):
        raise ValueError("need 0 <= --t-held < --t-final < one clock period, --t-hold in it")
    # the edge after the transfer's end, in the same period or the next
    hold = a.t_hold - a.t_final + (period if a.t_hold <= a.t_final else 0.0)
    if hold + KICK_SPAN > period - a.t_final + a.t_held:
        raise ValueError(f"--t-held lies within {KICK_SPAN * 1e9:g} ns of the hold-phase edge")
    if a.vectors < 1:
        raise ValueError("--vectors must be 1 or more")
    for name, v in (("--band-mv", a.band_mv), ("--min-step-mv", a.min_step_mv)):
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be positive")

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 2 * a.vectors)
    t, v1 = d[:, 0], d[:, 1]

    finals = period_times(a.fclk, a.t_final, *a.window)
    if len(finals) < 3:
        raise ValueError(f"{len(finals)} periods in --window, need 3")
    edges = finals[:-1] + hold
    helds = finals[:-1] - a.t_final + period + a.t_held
    if helds[-1] > t[-1] or finals[0] - period < t[0]:
        raise ValueError("--window reaches outside the record")
    end = measure.sample(t, v1, finals)
    before = measure.sample(t, v1, finals - period)
    step = end - before
    step = step[:-1]
    held = measure.sample(t, v1, helds)
    kicks = []
    for e, h in zip(edges, held):
        inside = (t >= e) & (t <= e + KICK_SPAN)
        if inside.sum() < 10:
            raise ValueError(f"{inside.sum()} points of the record in the 20 ns after {e:.6g} s")
        dev = v1[inside] - h
        kicks.append(float(dev[np.argmax(np.abs(dev))]))
    kicks = np.array(kicks)
    rec = measure.period_settling(t, v1, edges, helds, a.band_mv * 1e-3)

    judged = np.abs(step) >= a.min_step_mv * 1e-3
    if not judged.any():
        raise ValueError(f"no period in --window steps v1 by {a.min_step_mv:g} mV or more")
    ratio = kicks[judged] / step[judged]
    k = int(np.argmax(np.abs(step)))
    print(f"step_mv = {step[k] * 1e3:.6g}")
    print(f"kick_mv = {kicks[k] * 1e3:.6g}")
    print(f"kick_ratio = {kicks[k] / step[k]:.6g}")
    print(f"ratio_min = {ratio.min():.6g}")
    print(f"ratio_max = {ratio.max():.6g}")
    print(f"t_kick_ns = {rec[judged].max() * 1e9:.6g}")
    print(f"held_shift_mv = {np.max(np.abs(held - end[:-1])[judged]) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"kick_fit: {exc}", file=sys.stderr)
        sys.exit(1)
