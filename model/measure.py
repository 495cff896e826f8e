"""Measurement primitives of the ariboost benches: records, sine fit, settling, loop margins.

Every function fails loudly (raises) on input it cannot measure: a missing file, a garbled or
short record, NaN, or a figure that is not in the data.  None returns a silent zero.
"""

import math
import re
from pathlib import Path

import numpy as np


def read_wrdata(path, ncols):
    """Numeric columns of an ngspice `wrdata` file -> array of shape (rows, ncols).

    wrdata writes x y pairs for each vector (t v1 t v2 ...).  Comment lines ('*' or '#') and one
    header line of vector names are accepted before the data; after the first numeric row every
    row must hold ncols finite numbers.  When ncols is even, every x column must equal the first.
    Raises on a missing file, a non-numeric or short row, NaN, or fewer than 2 rows.
    """
    rows = []
    header_seen = False
    with open(path, encoding="utf-8") as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.strip()
            if not text:
                continue
            if not rows and text[0] in "*#":
                continue
            tokens = text.split()
            try:
                values = [float(tok) for tok in tokens]
            except ValueError:
                if rows or header_seen or any(_is_number(tok) for tok in tokens):
                    raise ValueError(f"{path}:{lineno}: non-numeric row {text[:60]!r}") from None
                header_seen = True
                continue
            if len(values) != ncols:
                raise ValueError(f"{path}:{lineno}: {len(values)} columns, expected {ncols}")
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{lineno}: NaN or infinite value")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} numeric rows, need at least 2")
    data = np.array(rows)
    if ncols % 2 == 0:
        for k in range(2, ncols, 2):
            if not np.allclose(data[:, k], data[:, 0], rtol=1e-9, atol=0.0):
                raise ValueError(f"{path}: x column {k + 1} differs from column 1")
    return data


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _vectors(*arrays):
    out = [np.asarray(a, dtype=float).ravel() for a in arrays]
    n = len(out[0])
    if any(len(a) != n for a in out):
        raise ValueError(f"unequal lengths {[len(a) for a in out]}")
    if any(not np.all(np.isfinite(a)) for a in out):
        raise ValueError("NaN or infinite value in the data")
    return out


def sample(t, y, times):
    """y linearly interpolated at the given times; raises if any time lies outside t."""
    t, y = _vectors(t, y)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("t must hold at least 2 points in increasing order")
    if not np.all(np.isfinite(times)):
        raise ValueError("NaN in the sample times")
    if times.size == 0:
        raise ValueError("no sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min():.6g} .. {times.max():.6g} outside the record "
                         f"{t[0]:.6g} .. {t[-1]:.6g}")
    return np.interp(times, t, y)


def sine_fit(t, y, freqs):
    """Least-squares fit y = dc + sum_k A_k cos(2 pi f_k t + phi_k) at known frequencies.

    Linear in (dc, a_k, b_k) of dc + sum a_k cos(2 pi f_k t) + b_k sin(2 pi f_k t); then
    A_k = hypot(a_k, b_k) and phi_k = atan2(-b_k, a_k).  Returns (dc, amplitudes, phases in rad).
    """
    t, y = _vectors(t, y)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError(f"frequencies must be positive and finite, got {freqs}")
    if len(t) < 2 * len(freqs) + 2:
        raise ValueError(f"{len(t)} samples for {len(freqs)} tones: need {2 * len(freqs) + 2}")
    cols = [np.ones_like(t)]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    M = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(M, y, rcond=None)
    if rank < M.shape[1]:
        raise ValueError("sine fit is singular: tones not separable in this record")
    a, b = coef[1::2], coef[2::2]
    return float(coef[0]), np.hypot(a, b), np.arctan2(-b, a)


def settling_time(t, y, t_edge, final, initial, tol):
    """Time after t_edge after which |y - final| stays within tol |final - initial|.

    The answer is where y last enters the band, linearly interpolated, in the unit of t.  Raises
    if t_edge is outside t, the step is zero, y never leaves the band after the edge (no step in
    the record) or y is still outside the band at the record's end.
    """
    t, y = _vectors(t, y)
    for name, v in (("t_edge", t_edge), ("final", final), ("initial", initial), ("tol", tol)):
        if not math.isfinite(v):
            raise ValueError(f"{name} is not finite")
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("t must hold at least 2 points in increasing order")
    if not t[0] <= t_edge <= t[-1]:
        raise ValueError(f"t_edge {t_edge:.6g} outside the record {t[0]:.6g} .. {t[-1]:.6g}")
    band = tol * abs(final - initial)
    if not band > 0:
        raise ValueError("zero settling band: final equals initial, or tol <= 0")
    after = t >= t_edge
    ta, err = t[after], y[after] - final
    outside = np.abs(err) > band
    if not outside.any():
        raise ValueError("y never leaves the band after t_edge: no step in the record")
    last = np.flatnonzero(outside)[-1]
    if last == len(ta) - 1:
        raise ValueError(f"y still outside the {tol:g} band at the record's end")
    edge = math.copysign(band, err[last])                # the side y enters the band from
    frac = (edge - err[last]) / (err[last + 1] - err[last])
    return float(ta[last] + frac * (ta[last + 1] - ta[last]) - t_edge)


def unity_crossing(f, mag):
    """First frequency where mag falls through 1, interpolated linearly in log f and log mag."""
    f, mag = _vectors(f, mag)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("f must hold at least 2 positive, increasing frequencies")
    if np.any(mag <= 0):
        raise ValueError("magnitude must be positive")
    if mag[0] <= 1:
        raise ValueError(f"magnitude {mag[0]:.4g} at the first frequency is not above 1")
    below = np.flatnonzero(mag <= 1)
    if below.size == 0:
        raise ValueError("magnitude never falls through 1")
    i = below[0]
    lf, lm = np.log(f[i - 1:i + 1]), np.log(mag[i - 1:i + 1])
    return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def _loop_record(f, T):
    """f and T as flat arrays; raises on unequal lengths, fewer than 3 points or a NaN."""
    f = np.asarray(f, dtype=float).ravel()
    T = np.asarray(T, dtype=complex).ravel()
    if len(f) != len(T):
        raise ValueError(f"unequal lengths {len(f)}, {len(T)}")
    if len(f) < 3:
        raise ValueError(f"{len(f)} points: need at least 3")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise ValueError("NaN or infinite value in the loop gain")
    return f, T


def loop_margin(f, T):
    """Phase margin (deg) and unity-gain frequency of a loop gain T(f).

    Sign convention: T is the return ratio, positive at DC for negative feedback (closed loop
    A / (1 + T)), as the Tian probe gives it.  The phase is unwrapped from the lowest frequency,
    where it must lie within +-90 deg of 0 (a T of the wrong sign raises), and
    PM = 180 + angle(T) at |T| = 1.
    """
    f, T = _loop_record(f, T)
    fu = unity_crossing(f, np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain phase {phase[0]:.1f} deg at {f[0]:.3g} Hz: not a "
                         "negative-feedback return ratio (wrong sign?)")
    pm = 180 + float(np.interp(np.log(fu), np.log(f), phase))
    return pm, fu


def peak_loop_gain(f, T):
    """Largest |T| over the record, for a loop that must stay below unity everywhere.

    A loop that a switch breaks (an integrator's main loop in reset) has no crossover and so no
    phase margin; what shows that it cannot oscillate is |T| < 1 at every frequency. Raises on
    unequal lengths, fewer than 3 points or a NaN.
    """
    f, T = _loop_record(f, T)
    return float(np.max(np.abs(T)))


def crossing_margins(f, T):
    """Phase margin (deg) at every frequency where |T| passes through 1, lowest first.

    For a loop whose |T| is below 1 at DC and rises above it in a band (a common-mode loop held
    by a switch), so that loop_margin's single crossover does not apply. At each crossing the
    margin is the distance of T from the critical point -1: 180 - |angle(T)|, angle in
    (-180, 180]. Returns (margins, frequencies), both empty when |T| never reaches 1.
    """
    f, T = _loop_record(f, T)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("f must hold positive, increasing frequencies")
    mag = np.abs(T)
    if np.any(mag <= 0):
        raise ValueError("magnitude must be positive")
    lm = np.log(mag)
    margins, freqs = [], []
    for i in np.flatnonzero(np.sign(lm[:-1]) * np.sign(lm[1:]) < 0):
        x = lm[i] / (lm[i] - lm[i + 1])
        fc = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
        dph = np.angle(T[i + 1] / T[i])
        ang = np.degrees(np.angle(T[i] * np.exp(1j * x * dph)))
        margins.append(180.0 - abs(float(ang)))
        freqs.append(fc)
    return margins, freqs


def worst(values, kind):
    """The least ('min') or largest ('max') of values; raises on an empty list or a NaN."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', got {kind!r}")
    v = np.asarray(list(values), dtype=float)
    if v.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(v)):
        raise ValueError("NaN or infinite value")
    return float(v.min() if kind == "min" else v.max())


def period_settling(t, y, edges, finals, band):
    """Settling time of y in each period [edge, final] to within band of its value at final.

    For each period the final value is y at final (interpolated); the answer is the time after
    edge at which y last enters the band, linearly interpolated, or 0 where y never leaves it.
    Raises on a NaN, unequal or empty edges and finals, a final not after its edge, a period
    outside the record or holding fewer than 10 points of it, or a band that is not positive.
    """
    t, y = _vectors(t, y)
    edges, finals = _vectors(edges, finals)
    if edges.size == 0:
        raise ValueError("no periods")
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band!r} is not positive")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must hold at least 2 points in increasing order")
    out = []
    for edge, final in zip(edges, finals):
        if not final > edge:
            raise ValueError(f"final {final:.6g} is not after its edge {edge:.6g}")
        if edge < t[0] or final > t[-1]:
            raise ValueError(f"period {edge:.6g} .. {final:.6g} outside the record "
                             f"{t[0]:.6g} .. {t[-1]:.6g}")
        inside = (t > edge) & (t < final)
        if inside.sum() < 10:
            raise ValueError(f"period {edge:.6g} .. {final:.6g} holds {inside.sum()} points")
        ts = np.concatenate(([edge], t[inside], [final]))
        ys = np.concatenate((np.interp([edge], t, y), y[inside], np.interp([final], t, y)))
        err = ys - ys[-1]
        outside = np.flatnonzero(np.abs(err) > band)
        if outside.size == 0:
            out.append(0.0)
            continue
        last = outside[-1]                                   # err[-1] = 0: never the last point
        level = math.copysign(band, err[last])
        frac = (level - err[last]) / (err[last + 1] - err[last])
        out.append(float(ts[last] + frac * (ts[last + 1] - ts[last]) - edge))
    return np.array(out)


SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5meg, 0.5n, 10u), nothing after it."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_SUFFIX.get(m.group(2), 1.0)


def deck_params(path):
    """The numeric .param values of a deck (continuation lines joined; {expressions} left out);
    raises when it has none."""
    lines = []
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for key, val in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
                params[key] = spice_number(val)
    if not params:
        raise ValueError(f"{path}: no .param line")
    return params
