"""Measurements of the model bench: a tone's gain in a short record, settling, SFDR.

Every function raises on input it cannot measure (too few points, NaN, no tone, no step); none
returns a silent zero.
"""

import math

import numpy as np


def _finite(*arrays):
    out = [np.asarray(a, dtype=float).ravel() for a in arrays]
    if any(len(a) != len(out[0]) for a in out):
        raise ValueError(f"unequal lengths {[len(a) for a in out]}")
    if any(not np.all(np.isfinite(a)) for a in out):
        raise ValueError("NaN or infinite value in the data")
    return out


def tone_amplitude(n, y, f, fs, modes=None):
    """Amplitude of the tone f in the samples y(n) of a short record.

    Least squares on a DC term, the tone's cosine and sine and, with modes = (r, theta), the
    filter's natural modes r^n cos(theta n) and r^n sin(theta n) with their derivatives in r and
    theta, n r^n cos(theta n) and n r^n sin(theta n) (n counted from the record's first sample),
    so that a free response left from the start, or from an offset building up after reset, of a
    filter whose poles lie near (r, theta) does not bias the tone.  What the basis leaves out
    leaks in: a -80 dBc third harmonic moves the 21-sample 250 kHz record of the model bench by
    about 0.02 dB.  Raises with fewer than two samples for each unknown.
    """
    n, y = _finite(n, y)
    if not (math.isfinite(f) and f > 0 and fs > 2 * f):
        raise ValueError(f"tone {f!r} Hz is not in (0, fs/2) for fs {fs!r}")
    w = 2 * np.pi * f / fs
    cols = [np.ones_like(n), np.cos(w * n), np.sin(w * n)]
    if modes is not None:
        r, theta = modes
        if not (0 < r < 1):
            raise ValueError(f"mode radius {r!r} is not inside the unit circle")
        m = n - n[0]
        cols += [r**m * np.cos(theta * m), r**m * np.sin(theta * m),
                 m * r**m * np.cos(theta * m), m * r**m * np.sin(theta * m)]
    M = np.column_stack(cols)
    if len(y) < 2 * M.shape[1]:
        raise ValueError(f"{len(y)} samples for {M.shape[1]} unknowns: need {2 * M.shape[1]}")
    coef, _, rank, _ = np.linalg.lstsq(M, y, rcond=None)
    if rank < M.shape[1]:
        raise ValueError("tone fit is singular in this record")
    return float(np.hypot(coef[1], coef[2]))


def settle_fit(t, v, t_edge, t_final, tail=(1e-2, 1e-3)):
    """Single pole and slew rate of one charge transfer, from v(t) between t_edge and t_final.

    The step is v(t_final) - v(t_edge).  tau comes from a straight line through ln|error| where
    the error, v(t_final) - v(t), lies between tail[0] and tail[1] times the step, on the side
    the step comes from; the slew rate is the steepest slope in the step's direction (over
    0.5 ns).  t_transfer is the time a model that slews at that rate while its error exceeds
    slew x tau and then settles with tau needs to reach the tail's measured error, added to the
    time from there to t_final: the settling time the phase gives.
    Where the transfer does not slew, the steepest slope is the charge-sharing jump at the edge,
    slew x tau exceeds the step, and a model with these figures settles exponentially all through
    the phase, as the circuit does; the slew rate is then a bound seen, not the OTA's own.
    Returns (tau, slew, t_transfer, step).  Raises when the record holds no step, too few tail
    points, or a tail that does not fall.
    """
    t, v = _finite(t, v)
    if not t_edge < t_final or t_edge < t[0] or t_final > t[-1]:
        raise ValueError(f"phase {t_edge:.6g} .. {t_final:.6g} outside the record")
    ph = (t >= t_edge) & (t <= t_final)
    if ph.sum() < 50:
        raise ValueError(f"{ph.sum()} points in the phase: need 50")
    tp, vp = t[ph], v[ph]
    v_final = float(np.interp(t_final, t, v))
    step = v_final - float(np.interp(t_edge, t, v))
    if abs(step) < 1e-3:
        raise ValueError(f"step {step:.3g} V: no transfer in the phase")
    err = (v_final - vp) * math.copysign(1.0, step)
    hi, lo = tail[0] * abs(step), tail[1] * abs(step)
    first = np.flatnonzero(err < hi)
    if first.size == 0:
        raise ValueError("the error never falls into the tail")
    i0 = first[0]
    sel = np.arange(i0, len(tp))
    sel = sel[(err[sel] > lo) & (err[sel] < hi)]
    stop = np.flatnonzero(err[i0:] <= lo)
    if stop.size:
        sel = sel[sel < i0 + stop[0]]
    if sel.size < 5:
        raise ValueError(f"{sel.size} points in the tail: need 5")
    slope, icpt = np.polyfit(tp[sel], np.log(err[sel]), 1)
    if not slope < 0:
        raise ValueError("the tail does not fall")
    tau = -1.0 / slope
    dt = 0.5e-9
    tt = np.arange(t_edge, t_final - dt, dt / 5)
    vv = np.interp(tt, t, v)
    k = int(round(dt / (tt[1] - tt[0])))
    slew = float(np.max((vv[k:] - vv[:-k]) * math.copysign(1.0, step)) / dt)
    if not slew > 0:
        raise ValueError("v never moves in the step's direction")
    t_ref = tp[sel[0]]
    e_ref = math.exp(icpt + slope * t_ref)
    knee = min(slew * tau, abs(step))
    t_x = t_ref - tau * math.log(knee / e_ref)       # where the exponential's error equals knee
    t_start = t_x - (abs(step) - knee) / slew
    return tau, slew, t_final - t_start, step


def sfdr_db(y, bin_tone):
    """Spurious-free dynamic range of a coherent record: tone power over the largest other bin.

    Rectangular window: the record holds a whole number of the tone's periods (bin_tone cycles in
    len(y) samples), so the tone falls in one bin and leaks nowhere.  DC is left out.
    """
    (y,) = _finite(y)
    n = len(y)
    if n < 64:
        raise ValueError(f"{n} samples: need 64")
    if not (isinstance(bin_tone, (int, np.integer)) and 0 < bin_tone < n // 2):
        raise ValueError(f"tone bin {bin_tone!r} is not in 1 .. {n // 2 - 1}")
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    tone = p[bin_tone]
    if not tone > 0:
        raise ValueError("no tone in its bin")
    rest = np.delete(p[1:n // 2], bin_tone - 1)
    spur = rest.max()
    if tone < 10 * spur:
        raise ValueError("the tone's bin is not the largest: not a coherent record of that tone")
    return float(10 * math.log10(tone / spur))


def harmonic_levels_dbc(y, bin_tone, orders=(2, 3, 4, 5)):
    """Each harmonic of a coherent record relative to its tone, dBc: {order: level}.

    Harmonic k of bin b falls in bin k b folded into 0 .. len(y)/2 (rectangular window).  Raises
    as sfdr_db does, and where a harmonic falls on DC or on the tone.
    """
    sfdr_db(y, bin_tone)
    (y,) = _finite(y)
    n = len(y)
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    out = {}
    for k in orders:
        b = (k * bin_tone) % n
        b = min(b, n - b)
        if b in (0, bin_tone):
            raise ValueError(f"harmonic {k} of bin {bin_tone} falls on DC or the tone")
        out[k] = 10 * math.log10(max(p[b], 1e-300) / p[bin_tone])
    return out


def harmonics_dbc(y, bin_tone, orders=(2, 3, 4, 5)):
    """Largest harmonic of a coherent record relative to its tone, dBc (rectangular window)."""
    return max(harmonic_levels_dbc(y, bin_tone, orders).values())
