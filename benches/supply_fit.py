#!/usr/bin/env python3
"""Post script of supply_rej: a supply sine's rejection at the differential and CM outputs."""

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

MIN_RIPPLE_V = 1e-4      # a supply sine below this is absent
MIN_PERIODS = 20         # samples in the window
FIT_RESIDUAL_MAX = 0.05  # rms residual of the supply's fit over its amplitude


def ripple(t, y, times, f):
    """Amplitude and phase (rad) of y's sine at f, sampled at times."""
    _, amp, ph = measure.sine_fit(times, measure.sample(t, y, times), [f])
    return float(amp[0]), float(ph[0])


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="supply_rej.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-out", type=float, required=True, help="sample time in a period, s")
    p.add_argument("--f-rip", type=float, required=True, help="supply sine frequency, Hz")
    p.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    a = p.parse_args(argv)
    if not (math.isfinite(a.fclk) and a.fclk > 0 and math.isfinite(a.f_rip) and a.f_rip > 0):
        raise ValueError("--fclk and --f-rip must be positive")
    if not 0 <= a.t_out < 1 / a.fclk:
        raise ValueError(f"--t-out {a.t_out:.6g} lies outside one clock period")
    t0, t1 = a.window
    cycles = (t1 - t0) * a.f_rip
    if not (t1 > t0 and cycles >= 1 and abs(cycles - round(cycles)) < 1e-6):
        raise ValueError(f"--window holds {cycles:.6g} periods of --f-rip: need a whole number")
    per_cycle = a.fclk / a.f_rip
    if abs(per_cycle - round(per_cycle)) > 1e-6:
        raise ValueError("--f-rip is not coherent with the clock (fclk / f_rip not whole)")

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 8)
    t = d[:, 0]
    # [t0, t1): a whole number of ripple periods, each sample once
    times = period_times(a.fclk, a.t_out, t0, t1 - 0.5 / a.fclk)
    if len(times) < MIN_PERIODS:
        raise ValueError(f"{len(times)} clock periods in the window, need {MIN_PERIODS}")

    sup, ph_sup = ripple(t, d[:, 1], times, a.f_rip)
    if sup < MIN_RIPPLE_V:
        raise ValueError(f"supply sine {sup * 1e3:.3g} mV at {a.f_rip:g} Hz: no ripple in the "
                         "record")
    y = measure.sample(t, d[:, 1], times)
    dc, amp, ph = measure.sine_fit(times, y, [a.f_rip])
    resid = np.sqrt(np.mean((y - dc - amp[0] * np.cos(2 * np.pi * a.f_rip * times + ph[0])) ** 2))
    if resid > FIT_RESIDUAL_MAX * sup:
        raise ValueError(f"supply fit residual {resid * 1e3:.3g} mV: not a sine at --f-rip")
    diff, _ = ripple(t, d[:, 3], times, a.f_rip)
    cm, ph_cm = ripple(t, d[:, 5], times, a.f_rip)
    vcm, _ = ripple(t, d[:, 7], times, a.f_rip)
    if diff <= 0 or cm <= 0:
        raise ValueError("an output ripple of exactly zero: not a simulated record")
    dph = math.degrees(math.remainder(ph_cm - ph_sup, 2 * math.pi))
    print(f"psrr_diff_db = {20 * math.log10(sup / diff):.6g}")
    print(f"psrr_cm_db = {20 * math.log10(sup / cm):.6g}")
    print(f"cm_phase_deg = {dph:.6g}")
    print(f"vcm_ratio = {vcm / sup:.6g}")
    print(f"vsup_ripple_mv = {sup * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"supply_fit: {exc}", file=sys.stderr)
        sys.exit(1)
