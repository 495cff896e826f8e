#!/usr/bin/env python3
"""Post script of filter_ac: offset, DC gain, gain at the two tones relative to DC, response error."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

FIT_RESIDUAL_MAX = 0.1   # rms residual of the output fit over the smallest tone: a steady two-tone
MIN_TONE_V = 1e-3        # an input tone below this is absent; so is input below it


def period_times(fclk, t_phase, t0, t1):
    """Times k / fclk + t_phase that fall in the window [t0, t1]."""
    k0 = math.ceil((t0 - t_phase) * fclk - 1e-9)
    k1 = math.floor((t1 - t_phase) * fclk + 1e-9)
    if k1 < k0:
        raise ValueError(f"window {t0:.6g} .. {t1:.6g} holds no clock period")
    return np.arange(k0, k1 + 1) / fclk + t_phase


def fit_residual_rms(t, y, freqs):
    """Rms of y about its sine fit."""
    dc, amp, ph = measure.sine_fit(t, y, freqs)
    model = dc + sum(A * np.cos(2 * np.pi * f * t + phi) for f, A, phi in zip(freqs, amp, ph))
    return float(np.sqrt(np.mean((y - model) ** 2)))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="filter_ac.txt")
    p.add_argument("--fclk", type=float, default=10e6)
    p.add_argument("--t-out", type=float, required=True, help="output sample time in a period, s")
    p.add_argument("--t-in", type=float, required=True, help="input sample time in a period, s")
    p.add_argument("--offset-window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    p.add_argument("--fit-window", type=float, nargs=2, required=True, metavar=("T2", "T3"))
    p.add_argument("--freqs", type=float, nargs="+", default=[250e3, 500e3])
    p.add_argument("--targets", type=float, nargs="+", default=[-0.263, -3.0],
                   help="gain relative to DC expected at each of --freqs, dB")
    p.add_argument("--vdc", type=float, required=True, help="differential DC input level, V")
    a = p.parse_args(argv)
    if len(a.targets) != len(a.freqs):
        raise ValueError("--targets needs one value for each of --freqs")
    period = 1 / a.fclk
    for name, tp in (("--t-out", a.t_out), ("--t-in", a.t_in)):
        if not 0 <= tp < period:
            raise ValueError(f"{name} {tp:.6g} lies outside one clock period")
    if a.vdc == 0:
        raise ValueError("--vdc must be non-zero")
    if not a.offset_window[0] < a.offset_window[1] <= a.fit_window[0] < a.fit_window[1]:
        raise ValueError("need the offset window before the fit window, each of positive length")

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file
    d = measure.read_wrdata(path, 4)
    t, vout, vin = d[:, 0], d[:, 1], d[:, 3]

    x_off = measure.sample(t, vin, period_times(a.fclk, a.t_in, *a.offset_window))
    if np.max(np.abs(x_off)) > MIN_TONE_V:
        raise ValueError(f"input up to {np.max(np.abs(x_off)):.3g} V in the offset window: "
                         "the offset window must hold no input")
    offset = measure.sample(t, vout, period_times(a.fclk, a.t_out, *a.offset_window)).mean()

    t_out = period_times(a.fclk, a.t_out, *a.fit_window)
    t_in = period_times(a.fclk, a.t_in, *a.fit_window)
    y_fit = measure.sample(t, vout, t_out)
    dc_out, amp_out, _ = measure.sine_fit(t_out, y_fit, a.freqs)
    dc_in, amp_in, _ = measure.sine_fit(t_in, measure.sample(t, vin, t_in), a.freqs)
    if np.any(amp_in < MIN_TONE_V):
        raise ValueError(f"input tones {amp_in} V: a tone is missing from the fit window")
    resid = fit_residual_rms(t_out, y_fit, a.freqs)
    if resid > FIT_RESIDUAL_MAX * amp_out.min():
        raise ValueError(f"output fit residual {resid:.3g} V: the fit window holds no steady "
                         f"response to the tones")

    step_in = dc_in - x_off.mean()
    if abs(step_in - a.vdc) > 0.05 * abs(a.vdc):
        raise ValueError(f"input DC level in the fit window is {step_in:.4g} V, not --vdc "
                         f"{a.vdc:.4g} V")
    dc_gain = (dc_out - offset) / step_in
    if not dc_gain > 0:
        raise ValueError(f"DC gain {dc_gain:.4g} is not positive")
    dc_gain_db = 20 * math.log10(dc_gain)

    figures = {"dc_gain_db": dc_gain_db}
    errors = [abs(dc_gain_db)]
    for f, target, ao, ai in zip(a.freqs, a.targets, amp_out, amp_in):
        g = 20 * math.log10(ao / ai) - dc_gain_db
        figures[f"gain_{f / 1e3:g}k_db"] = g
        errors.append(abs(g - target))
    figures["offset_mv"] = offset * 1e3
    figures["response_err_db"] = max(errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"filter_fit: {exc}", file=sys.stderr)
        sys.exit(1)
