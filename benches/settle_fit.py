#!/usr/bin/env python3
"""Post script of settle: integrator 1's settling in every judged period, the worst printed."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

TOLS = (("t_0p1_ns", 1e-3), ("t_0p01_ns", 1e-4))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="settle.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-edge", type=float, required=True, help="charge-transfer edge in a period, s")
    p.add_argument("--t-final", type=float, required=True, help="final-value time in a period, s")
    p.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                   help="judged periods: those whose edge lies in it, s")
    p.add_argument("--step-fs", type=float, required=True, help="v1's full-scale step, V")
    p.add_argument("--folds", nargs="*", default=[], help="names of the fold-node columns")
    p.add_argument("--boosters", nargs="*", default=[], help="names of the booster columns")
    p.add_argument("--fold-drop-max-mv", type=float,
                   help="largest fall of a fold node allowed, mV: more fails the bench")
    a = p.parse_args(argv)
    period = 1 / a.fclk
    if not 0 <= a.t_edge < a.t_final < period:
        raise ValueError("need 0 <= --t-edge < --t-final < one clock period")
    if not a.step_fs > 0:
        raise ValueError("--step-fs must be positive")

    ncols = 2 * (1 + len(a.folds) + len(a.boosters))
    d = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file, ncols)
    t, y = d[:, 0], d[:, 1]
    k0 = math.ceil((a.window[0] - a.t_edge) * a.fclk - 1e-9)
    k1 = math.floor((a.window[1] - a.t_edge) * a.fclk + 1e-9)
    if k1 < k0:
        raise ValueError("the window holds no charge-transfer edge")
    base = np.arange(k0, k1 + 1) / a.fclk
    edges, finals = base + a.t_edge, base + a.t_final

    steps = measure.sample(t, y, finals) - measure.sample(t, y, edges)
    if np.max(np.abs(steps)) < 0.5 * a.step_fs:
        raise ValueError(f"largest step of v1 in the judged periods {np.max(np.abs(steps)):.3g} V: "
                         "no full-scale step in the record")
    ts = {name: measure.period_settling(t, y, edges, finals, tol * a.step_fs)
          for name, tol in TOLS}
    figures = {name: measure.worst(v, "max") * 1e9 for name, v in ts.items()}
    i = int(np.argmax(ts["t_0p1_ns"]))
    figures["worst_edge_us"] = edges[i] * 1e6
    tau = (ts["t_0p01_ns"][i] - ts["t_0p1_ns"][i]) / math.log(10)
    phase = (t > edges[i]) & (t <= finals[i])
    dist = np.max(np.abs(y[phase] - measure.sample(t, y, [finals[i]])[0]))
    figures["tau_ns"] = tau * 1e9
    figures["resid_uv"] = dist * math.exp(-(finals[i] - edges[i]) / tau) * 1e6 if tau > 0 else 0.0

    span = (t >= edges[0]) & (t <= finals[-1])
    col = 3
    if a.folds:
        lows = [d[span, col + 2 * i].min() for i in range(len(a.folds))]
        figures["fold_min_v"] = measure.worst(lows, "min")
        rest = [measure.sample(t, d[:, col + 2 * i], [edges[0]])[0] for i in range(len(a.folds))]
        drop = measure.worst([r - lo for r, lo in zip(rest, lows)], "max") * 1e3
        figures["fold_drop_mv"] = drop
        if a.fold_drop_max_mv is not None and drop > a.fold_drop_max_mv:
            raise ValueError(f"a fold node falls {drop:.4g} mV below its level at the first "
                             f"judged edge (--fold-drop-max-mv {a.fold_drop_max_mv:g}): it runs dry")
    col += 2 * len(a.folds)
    for i, name in enumerate(a.boosters):
        v = d[:, col + 2 * i]
        ref = measure.sample(t, v, edges)
        exc = [np.max(np.abs(v[(t >= e) & (t <= f)] - r)) for e, f, r in zip(edges, finals, ref)]
        figures[f"exc_{name}_mv"] = measure.worst(exc, "max") * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"settle_fit: {exc}", file=sys.stderr)
        sys.exit(1)
