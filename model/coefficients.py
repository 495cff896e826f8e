"""Coefficients and integer unit counts of the ariboost biquad.

The filter is the low-Q Fleischer-Laker biquad (Johns and Martin, "Analog Integrated Circuit
Design", chapter on switched-capacitor filters, low-Q biquad) with K2 = K3 = 0, fully
differential, clocked at fs = 10 MHz.  x(n) is the input sampled at the end of phase 1, v1(n) the
output of integrator 1 (C_A) at the end of phase 2, y(n) the output of integrator 2 (C_B) at the
end of phase 1:

    v1(n)           = v1(n-1) + K1 x(n) - K4 y(n)      integrator 1 transfers in phase 2
    (1 + K6) y(n+1) = y(n) + K5 v1(n)                  integrator 2 transfers in phase 1

    H(z)  = Y/X  = K1 K5 z / [(1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1]
    V1/X         = z (K1 - K4 H) / (z - 1)

K1, K4 are ratios to C_A and K5, K6 to C_B.  DC gain is K1/K4, so K1 = K4 (equal unit counts)
makes it exactly 1.  With K1 = K4 and |z| = 1, |H| depends only on the pole pair r e^{+-j theta}:

    |H|^2 = P(1) / P(cos w),   P(c) = (1 + r^2 - 2 r cos(w - theta)) (1 + r^2 - 2 r cos(w + theta))

Maximally flat (d2|H|^2/dw2 = 0 at DC) is dP/dc = 0 at c = 1, i.e. cos theta = 2 r / (1 + r^2);
then P(c) = P(1) + 4 r^2 (1 - c)^2 and

    |H|^2 = 1 / (1 + ((1 - cos w) / (1 - cos w0))^2)

with -3.0103 dB exactly at w0 when 2 r (1 - cos w0) = (1 - r^2)^2 / (1 + r^2).  The pole pair
then gives 1 + K6 = 1 / r^2 and K4 K5 = 2 + K6 - 2 cos(theta) / r.  Scaling v1 by s (K1, K4
times s, K5 over s) leaves H unchanged; s is chosen so that max |V1/X| = max |Y/X| = 1.

Run as a script it prints the design, the searched unit counts and the .param line of the
netlist.
"""

import math
import re
import sys

import numpy as np

import measure

FS = 10e6                       # clock, Hz
F_3DB = 500e3                   # -3.0103 dB point of the sampled output, Hz
F_PASS = 250e3                  # passband check frequency, Hz
GAIN_3DB = 10 * math.log10(0.5)  # -3.0103 dB
GAIN_PASS_TARGET = -0.263       # analog Butterworth at f_3dB / 2, dB (the function row's target)
TOL_500K_DB = 0.03              # searched counts: ideal gain at 500 kHz within this of -3.0103
TOL_250K_DB = 0.03              # and at 250 kHz within this of -0.263 (the exact design: -0.266)
PEAK_TOL = 0.03                 # equalisation error allowed on the integrators' peaks
PEAKING_MAX = 1.003             # no peaking above DC beyond 0.026 dB (maximally flat)

CMIM_AREA_FF_UM2 = 1.5          # cap_cmim area density, typical (kit's cap_carea; in ngspice a
                                # 10 x 10 um square reads 151.6 fF)
CMIM_PERIM_FF_UM = 0.04         # cap_cmim fringe per um of perimeter (kit's CJSW)
CU_MIN_FF, CU_MAX_FF = 100.0, 250.0   # unit capacitor range
CU_W_STEP_UM = 0.01             # unit width grid of the netlist
C_INT_MIN_FF, C_INT_MAX_FF = 1800.0, 2200.0  # C_A and C_B "near 2 pF"
N_INT = range(8, 21)            # na, nb candidates
NOISE_MAX_UV = 300.0            # sampled output noise, differential, rms
T_HOT_K = 358.15                # 85 C: the corner where kT/C noise is largest
K_BOLTZMANN = 1.380649e-23

PARAM_KEYS = ("na", "n1", "n4", "nb", "n5", "n6")


def _z(f, fs=FS):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) / fs)


def response(K, f, fs=FS):
    """Complex H = Y/X and V1/X of coefficients K (dict with K1, K4, K5, K6) at frequencies f."""
    K1, K4, K5, K6 = (float(K[k]) for k in ("K1", "K4", "K5", "K6"))
    z = _z(f, fs)
    D = (1 + K6) * z**2 + (K4 * K5 - K6 - 2) * z + 1
    H = K1 * K5 * z / D
    with np.errstate(divide="ignore", invalid="ignore"):
        V1 = z * (K1 - K4 * H) / (z - 1)
    # at DC (z = 1) V1/X is 0/0; its limit is the steady state v1 = (K6 / K5) y, y = (K1 / K4) x
    dc = np.isclose(np.asarray(f, dtype=float), 0.0)
    if np.any(dc):
        V1 = np.where(dc, (K6 / K5) * (K1 / K4), V1)
    return H, V1


def gain_db(K, f, fs=FS):
    """|H| in dB at frequency f."""
    return 20 * math.log10(abs(response(K, [f], fs)[0][0]))


def _peak_grid(fs=FS, n=2001):
    return np.linspace(0.0, fs / 2, n)


def peaks(K, fs=FS):
    """(max |V1/X|, max |Y/X|) over 0 .. fs/2."""
    H, V1 = response(K, _peak_grid(fs), fs)
    return float(np.max(np.abs(V1))), float(np.max(np.abs(H)))


def pole_pair(f3db=F_3DB, fs=FS):
    """Pole radius r and angle theta (rad) for maximally flat |H| with -3.0103 dB at f3db."""
    k = 2 * (1 - math.cos(2 * math.pi * f3db / fs))
    g = lambda r: k * r * (1 + r * r) - (1 - r * r) ** 2   # rises through 0 on (0, 1)
    lo, hi = 0.0, 1.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if g(mid) < 0 else (lo, mid)
    r = 0.5 * (lo + hi)
    return r, math.acos(2 * r / (1 + r * r))


def design(f3db=F_3DB, fs=FS):
    """Real coefficients: unity DC gain, -3.0103 dB at f3db, maximally flat, v1 peak = y peak."""
    r, theta = pole_pair(f3db, fs)
    K6 = 1 / r**2 - 1
    K45 = 2 + K6 - 2 * math.cos(theta) / r            # K4 K5
    # scale: v1 peak equal to the output's (1 at DC); peak of |V1/X| is proportional to K1
    unit = {"K1": 1.0, "K4": 1.0, "K5": K45, "K6": K6}
    v1_peak_unit, _ = peaks(unit, fs)
    K1 = 1.0 / v1_peak_unit
    K = {"K1": K1, "K4": K1, "K5": K45 / K1, "K6": K6}
    eq = math.sqrt(K45)                                 # textbook K4 = K5, unscaled
    v1_unscaled, _ = peaks({"K1": eq, "K4": eq, "K5": eq, "K6": K6}, fs)
    K.update(r=r, theta_deg=math.degrees(theta), K4K5=K45, peak_v1_unscaled=v1_unscaled)
    return K


def cu_ff(w_um):
    """Square cap_cmim of width w (um): area plus fringe, fF."""
    return CMIM_AREA_FF_UM2 * w_um**2 + CMIM_PERIM_FF_UM * 4 * w_um


def cu_width_um(c_ff):
    """Width (um) of the square cap_cmim of capacitance c_ff, inverse of cu_ff()."""
    a, b = CMIM_AREA_FF_UM2, 4 * CMIM_PERIM_FF_UM
    return (-b + math.sqrt(b * b + 4 * a * c_ff)) / (2 * a)


def counts_to_K(c):
    return {"K1": c["n1"] / c["na"], "K4": c["n4"] / c["na"],
            "K5": c["n5"] / c["nb"], "K6": c["n6"] / c["nb"]}


def _noise_gain(num, D):
    """Sum of the squared impulse response of num/D: mean of |num/D|^2 around the unit circle."""
    return float(np.mean(np.abs(num / D) ** 2))


def kt_c_noise_uvrms(c, cu_fF, temp_k=T_HOT_K):
    """Sampled kT/C noise of y(n), differential, uVrms.

    Assumption: every switched capacitor (K1, K4 into C_A; K5, K6 into C_B) takes two sampling
    events a period (its sampling and its transfer phase), each leaving an independent charge of
    variance kT C per side; the OTAs are noiseless.  A charge q into integrator 1 adds q/C_A to
    v1 and reaches y through K5 z / D(z); into integrator 2 it adds q/C_B and reaches y through
    (z - 1) / D(z).  The two sides are independent, so the differential variance is twice a side's.
    """
    K = counts_to_K(c)
    cu = cu_fF * 1e-15
    CA, CB = c["na"] * cu, c["nb"] * cu
    z = np.exp(2j * np.pi * np.arange(4096) / 4096)    # poles at r = 0.8: aliasing ~ r^4096
    D = (1 + K["K6"]) * z**2 + (K["K4"] * K["K5"] - K["K6"] - 2) * z + 1
    kT = K_BOLTZMANN * temp_k
    var_side = (kT * 2 * (c["n1"] + c["n4"]) * cu / CA**2 * _noise_gain(K["K5"] * z, D)
                + kT * 2 * (c["n5"] + c["n6"]) * cu / CB**2 * _noise_gain(z - 1, D))
    return math.sqrt(2 * var_side) * 1e6


def _evaluate(c, fs=FS):
    K = counts_to_K(c)
    pv1, py = peaks(K, fs)
    return dict(K, gain_500k_db=gain_db(K, F_3DB, fs), gain_250k_db=gain_db(K, F_PASS, fs),
                peak_v1=pv1, peak_y=py)


def _unit_for(na, nb):
    """Smallest unit on the width grid that puts C_A and C_B in their window, or None."""
    w = math.ceil(cu_width_um(max(CU_MIN_FF, C_INT_MIN_FF / min(na, nb))) / CU_W_STEP_UM - 1e-9)
    w_um = round(w * CU_W_STEP_UM, 6)
    cu = cu_ff(w_um)
    if cu > CU_MAX_FF or max(na, nb) * cu > C_INT_MAX_FF:
        return None
    return w_um, cu


def search(fs=FS):
    """Integer unit counts with n1 = n4: the least total capacitance that meets every target.

    Targets: ideal z-domain gain at 500 kHz within 0.03 dB of -3.0103 dB and at 250 kHz within
    0.03 dB of -0.263 dB; no peaking beyond PEAKING_MAX; peak |V1/X| at most (1 + PEAK_TOL)
    times peak |Y/X|; C_A, C_B in 1.8 .. 2.2 pF with a unit of 100 .. 250 fF; sampled noise at
    85 C at most 300 uVrms.  Ties go to the smaller error at 500 kHz.
    """
    na, n1, nb, n5, n6 = np.meshgrid(np.array(N_INT), np.arange(1, max(N_INT) + 1),
                                     np.array(N_INT), np.arange(1, max(N_INT) + 1),
                                     np.arange(1, max(N_INT) + 1), indexing="ij")
    ok = (n1 < na) & (n5 <= nb) & (n6 <= nb)
    na, n1, nb, n5, n6 = (a[ok] for a in (na, n1, nb, n5, n6))
    K45, K6 = (n1 / na) * (n5 / nb), n6 / nb
    g = {}
    for f in (F_3DB, F_PASS):           # |H| with K1 = K4 depends on K4 K5 and K6 only
        z = np.exp(2j * np.pi * f / fs)
        g[f] = 20 * np.log10(np.abs(K45 * z / ((1 + K6) * z**2 + (K45 - K6 - 2) * z + 1)))
    ok = ((np.abs(g[F_3DB] - GAIN_3DB) <= TOL_500K_DB)
          & (np.abs(g[F_PASS] - GAIN_PASS_TARGET) <= TOL_250K_DB))
    best = None
    for i in np.flatnonzero(ok):
        c = {"na": int(na[i]), "n1": int(n1[i]), "n4": int(n1[i]),
             "nb": int(nb[i]), "n5": int(n5[i]), "n6": int(n6[i])}
        unit = _unit_for(c["na"], c["nb"])
        if unit is None:
            continue
        w_um, cu = unit
        total = cu * (c["na"] + c["n1"] + c["n4"] + c["nb"] + c["n5"] + c["n6"])
        key = (round(total, 6), abs(g[F_3DB][i] - GAIN_3DB))
        if best is not None and key >= best[0]:
            continue
        e = _evaluate(c, fs)
        if e["peak_y"] > PEAKING_MAX or e["peak_v1"] > (1 + PEAK_TOL) * e["peak_y"]:
            continue
        noise = kt_c_noise_uvrms(c, cu, T_HOT_K)
        if noise > NOISE_MAX_UV:
            continue
        best = (key, dict(cu_fF=cu, cu_w_um=w_um, **c, **e, noise_uvrms=noise, total_fF=total))
    if best is None:
        raise RuntimeError("no unit-count set meets the targets")
    return best[1]


def plain_rounding(fs=FS):
    """Misses at 500 kHz (dB) of plainly rounded counts: units of 100 .. 250 fF in 10 fF steps,
    na = nb = round(2 pF / cu), each other count the design's coefficient times na, rounded."""
    K = design(fs=fs)
    rows = []
    for cu in np.arange(CU_MIN_FF, CU_MAX_FF + 1, 10.0):
        n = round(2000.0 / cu)
        c = {"na": n, "n1": round(K["K1"] * n), "n4": round(K["K4"] * n),
             "nb": n, "n5": round(K["K5"] * n), "n6": round(K["K6"] * n)}
        rows.append((cu, c, gain_db(counts_to_K(c), F_3DB, fs) - GAIN_3DB))
    return rows


def param_line(s):
    """The netlist's .param line of a search() result."""
    return (f".param na={s['na']} n1={s['n1']} n4={s['n4']} nb={s['nb']} "
            f"n5={s['n5']} n6={s['n6']} cu_w={s['cu_w_um']:.2f}u")


_PARAM_RE = re.compile(r"(\w+)\s*=\s*(\S+)")


def netlist_counts(path):
    """Unit counts of the netlist's one `.param na=.. n1=.. n4=.. nb=.. n5=.. n6=.. cu_w=..u` line.

    Returns {na, n1, n4, nb, n5, n6} as integers and cu_w_um as a float.  Raises on a missing
    file, no such line or more than one, a missing key, or a value that is not as written above.
    """
    with open(path, encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    found = []
    for line in lines:
        text = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if text.lower().startswith(".param") and re.search(r"\bna\s*=", text):
            found.append(text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .param line with na=, found {len(found)}")
    rest = found[0][len(".param"):]
    if not re.fullmatch(r"(\s*\w+\s*=\s*[^\s=]+)+\s*", rest):
        raise ValueError(f"{path}: garbled .param line {found[0]!r}")
    pairs = _PARAM_RE.findall(rest)
    vals = {}
    for key, val in pairs:
        if key in vals:
            raise ValueError(f"{path}: {key} given twice in {found[0]!r}")
        vals[key] = val
    out = {}
    for key in PARAM_KEYS:
        if key not in vals:
            raise ValueError(f"{path}: {key} missing from {found[0]!r}")
        if not re.fullmatch(r"[1-9][0-9]*", vals[key]):
            raise ValueError(f"{path}: {key}={vals[key]!r} is not a positive integer")
        out[key] = int(vals[key])
    m = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?)u", vals.get("cu_w", ""))
    if not m:
        raise ValueError(f"{path}: cu_w missing or not written as <number>u in {found[0]!r}")
    out["cu_w_um"] = float(m.group(1))
    return out


# the drawn arrays' branches: (top net, bottom net) of a unit -> (count, side)
ARRAY_BRANCHES = {
    "arr1": {("g1n", "v1p"): ("na", "p"), ("g1p", "v1n"): ("na", "n"),
             ("r1n", "l1p"): ("n1", "p"), ("r1p", "l1n"): ("n1", "n"),
             ("r1p", "l4p"): ("n4", "p"), ("r1n", "l4n"): ("n4", "n")},
    "arr2": {("g2n", "v2p"): ("nb", "p"), ("g2p", "v2n"): ("nb", "n"),
             ("r2n", "l5p"): ("n5", "p"), ("r2p", "l5n"): ("n5", "n"),
             ("r2n", "l6p"): ("n6", "p"), ("r2p", "l6n"): ("n6", "n")},
}


def array_counts(paths):
    """Unit counts of the drawn arrays' netlists, by branch: {na, n1, n4, nb, n5, n6, cu_w_um}.

    paths maps each array (arr1, arr2) to its file.  A unit is a square cap_cmim of the smallest
    width in its subcircuit; the hold-phase loads are larger and not counted, dummies (top and
    bottom on vss) are skipped.  Raises when a unit's plates are on no branch's nets, when a
    branch has unequal p and n sides, or when the two arrays' units differ in width.
    """
    out = {}
    widths = set()
    for cell, path in paths.items():
        branches = ARRAY_BRANCHES[cell]
        with open(path, encoding="utf-8") as fh:
            lines = []
            for line in fh.read().splitlines():
                line = re.split(r"[$;]", line, maxsplit=1)[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
        inside, caps = False, []
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX" and "cap_cmim" in words:
                k = words.index("cap_cmim")
                params = dict(w.lower().split("=", 1) for w in words[k + 1:])
                w, l = (measure.spice_number(params[k]) * 1e6 for k in ("w", "l"))
                if abs(w - l) > 1e-9:
                    raise ValueError(f"{path}: {words[0]} is not square")
                caps.append((words[0], words[1], words[2], w))
        if not caps:
            raise ValueError(f"{path}: no cap_cmim in subcircuit {cell}")
        unit = min(c[3] for c in caps)
        widths.add(round(unit, 6))
        sides = {}
        for name, top, bot, w in caps:
            if abs(w - unit) > 1e-9 or (top, bot) == ("vss", "vss"):
                continue
            if (top, bot) not in branches:
                raise ValueError(f"{path}: unit {name} between {top} and {bot} is on no branch")
            key = branches[(top, bot)]
            sides[key] = sides.get(key, 0) + 1
        for count in sorted({k for k, _ in branches.values()}):
            p, n = sides.get((count, "p"), 0), sides.get((count, "n"), 0)
            if p != n:
                raise ValueError(f"{path}: {count} has {p} units on the p side and {n} on the n side")
            out[count] = p
    if len(widths) != 1:
        raise ValueError(f"the arrays' units differ in width: {sorted(widths)} um")
    out["cu_w_um"] = widths.pop()
    return out


def main():
    K = design()
    print(f"pole pair: r = {K['r']:.6f}, theta = {K['theta_deg']:.4f} deg (fs = {FS / 1e6:g} MHz)")
    print(f"design:  K1 = K4 = {K['K1']:.5f}  K5 = {K['K5']:.5f}  K6 = {K['K6']:.5f}  "
          f"(K4 K5 = {K['K4K5']:.5f}; unscaled K4 = K5: |V1/X| peaks at "
          f"{K['peak_v1_unscaled']:.3f})")
    print(f"design gain: 500 kHz {gain_db(K, F_3DB):.4f} dB, 250 kHz {gain_db(K, F_PASS):.4f} dB, "
          f"DC {20 * math.log10(abs(response(K, [0.0])[0][0])):.4f} dB")
    s = search()
    print(f"chosen: cu = {s['cu_fF']:.2f} fF (square {s['cu_w_um']:.2f} um), "
          f"na = {s['na']}, n1 = n4 = {s['n1']}, nb = {s['nb']}, n5 = {s['n5']}, n6 = {s['n6']}")
    spread = max(s["na"], s["nb"]) / min(s["n1"], s["n5"], s["n6"])
    ca, cb = s["na"] * s["cu_fF"] / 1e3, s["nb"] * s["cu_fF"] / 1e3
    print(f"        C_A = {ca:.3f} pF, C_B = {cb:.3f} pF,"
          f" total a side {s['total_fF'] / 1e3:.3f} pF, spread 1 : {spread:.2f}")
    print(f"        K1 = K4 = {s['K1']:.5f}  K5 = {s['K5']:.5f}  K6 = {s['K6']:.5f}")
    print(f"ideal gain of the counts: 500 kHz {s['gain_500k_db']:.4f} dB "
          f"(error {s['gain_500k_db'] - GAIN_3DB:+.4f} dB), 250 kHz {s['gain_250k_db']:.4f} dB")
    print(f"peaks: |V1/X| {s['peak_v1']:.4f}, |Y/X| {s['peak_y']:.4f}")
    n27 = kt_c_noise_uvrms(s, s["cu_fF"], 300.15)
    print(f"sampled kT/C noise at the output, differential: {s['noise_uvrms']:.1f} uVrms at 85 C "
          f"({n27:.1f} at 27 C), limit {NOISE_MAX_UV:.0f}")
    rows = sorted(plain_rounding(), key=lambda row: abs(row[2]))
    (cu_lo, c_lo, m_lo), (cu_hi, c_hi, m_hi) = rows[0], rows[-1]
    print(f"plain rounding, units 100 .. 250 fF, C_A = C_B = 2 pF: 500 kHz misses by "
          f"{abs(m_lo):.2f} dB (cu {cu_lo:.0f} fF, na = {c_lo['na']}) to {abs(m_hi):.2f} dB "
          f"(cu {cu_hi:.0f} fF, na = {c_hi['na']})")
    print(param_line(s))
    return 0


if __name__ == "__main__":
    sys.exit(main())
