#!/usr/bin/env python3
"""Post script of tone_hd: each harmonic of the output's coherent record, dBc."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_fit  # noqa: E402


def record(t, v, fclk, t_out, n_rec):
    """The last n_rec output samples, one a clock period at t_out into it."""
    k_last = int(np.floor((t[-1] - t_out) * fclk + 1e-9))
    k = np.arange(k_last - n_rec + 1, k_last + 1)
    if k[0] < 0 or k[0] / fclk + t_out < t[0]:
        raise ValueError(f"the run holds {k_last + 1} periods, fewer than the record's {n_rec}")
    return measure.sample(t, v, k / fclk + t_out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--file", default="tone_hd.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-out", type=float, required=True, help="output sample time in a period, s")
    p.add_argument("--n-rec", type=int, required=True)
    p.add_argument("--tone-bin", type=int, required=True)
    a = p.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 2)
    y = record(d[:, 0], d[:, 1], a.fclk, a.t_out, a.n_rec)
    levels = model_fit.harmonic_levels_dbc(y, a.tone_bin)
    for k, lv in levels.items():
        print(f"hd{k}_dbc = {lv:.6g}")
    print(f"hd_dbc = {max(levels.values()):.6g}")
    print(f"sfdr_db = {model_fit.sfdr_db(y, a.tone_bin):.6g}")
    print(f"amp_v = {2 * np.abs(np.fft.rfft(y)[a.tone_bin]) / len(y):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as exc:
        print(f"tone_hd: {exc}", file=sys.stderr)
        sys.exit(1)
