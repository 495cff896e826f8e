#!/usr/bin/env python3
"""The datasheet's plots, from transistor runs: PNGs of about 640 x 400 in doc/img/.

Runs, through a configuration written under build/plots (the cells of signoff/ariboost.toml with
the drawn OTA extracted, the locked corners, no rows): the multi-tone response (benches/
response.sp) at tt, ota_dc at the four corners at 1.08 V, a copy of ota_noise swept from 10 kHz
to 1 GHz at tt and ss_hot, and startup at tt, at most two at once.  The settling plot reads
make plain's settle runs (build/plain/runs), and the gain plot adds its plain OTA.  With
--no-run it only plots what the folders hold.  Every failure (a run, a missing or garbled file,
a fit that does not hold) stops it with a message and a non-zero exit.
"""

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import coefficients as co  # noqa: E402
import measure  # noqa: E402
from noise_share import read_raw_ascii  # noqa: E402
import filter_fit  # noqa: E402
from plain import corner_limits, parse_figures, toml_value  # noqa: E402

FCLK = 10e6
CONFIG = "signoff/ariboost.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
T_IN, T_OUT = 47e-9, 95e-9          # input and output sample times in a period, as filter_ac
FIT_DELAY = 1e-6                     # fit window from t_on + this, as filter_ac
FIT_LENGTH = 10e-6                   # 100 periods: each tone a whole number of cycles
FIT_RESIDUAL_MAX = 0.01              # rms residual of a fit over its smallest tone
F_NOISE_MAX = 100e6                  # noise plotted up to here
NOISE_SWEEP = "noise v(v1p,v1n) vm1p dec 20 10k 1g\nsetplot previous"   # the spectra, not totals
STARTUP_SIGNALS = ("vdd", "vbn", "vbp", "vbcn", "vbcp", "vcm", "vcmi", "vcmc", "nb1p", "nb1n",
                   "pb1p", "pb1n", "nb2p", "nb2n", "pb2p", "pb2n", "cm1", "cm2", "ncs1p",
                   "ncs1n", "fold1p", "fold1n", "ncs2p", "ncs2n", "fold2p", "fold2n", "rdy")
SETTLE_COLUMNS = 14                  # t v1 and the fold and booster columns (settle.sp's wrdata)
SIZE = (6.4, 4.0)                    # inches at 100 dpi


# the response deck and the ideal filter

spice_number, deck_params = measure.spice_number, measure.deck_params


def tones(p):
    """Frequencies, amplitude and start phases (deg) of the response deck's tones."""
    n = 1
    while f"f{n + 1}" in p:
        n += 1
    if "f1" not in p:
        raise ValueError("no tone f1 in the deck")
    freqs = np.array([p[f"f{k}"] for k in range(1, n + 1)])
    phases = np.array([p[f"ph{k}"] for k in range(1, n + 1)])
    return freqs, p["a"], phases


def netlist_K():
    return co.counts_to_K(co.netlist_counts(ROOT / "cells" / "ariboost.spice"))


def start_state(K, freqs, amp, phases_deg, t_on, t_in=T_IN):
    """Ideal steady-state y at the first input sample after t_on and v1 one period before."""
    n0 = math.ceil((t_on - t_in) * FCLK + 1e-9)
    H, V1 = co.response(K, freqs)
    ty, tv = n0 / FCLK + t_in - t_on, (n0 - 1) / FCLK + t_in - t_on
    ph = np.radians(phases_deg)
    w = 2 * np.pi * np.asarray(freqs)
    y = np.sum(amp * np.abs(H) * np.sin(w * ty + ph + np.angle(H)))
    v1 = np.sum(amp * np.abs(V1) * np.sin(w * tv + ph + np.angle(V1)))
    return np.array([y, v1])


def rest_phases(K, freqs, amp, phases_deg, t_on, t_in=T_IN):
    """Start phases (deg) near phases_deg that put the ideal steady state at rest at t_on."""
    x = np.radians(np.asarray(phases_deg, dtype=float))
    for _ in range(50):
        r = start_state(K, freqs, amp, np.degrees(x), t_on, t_in)
        J = np.empty((2, len(x)))
        for j in range(len(x)):
            d = x.copy()
            d[j] += 1e-7
            J[:, j] = (start_state(K, freqs, amp, np.degrees(d), t_on, t_in) - r) / 1e-7
        x = x - np.linalg.pinv(J) @ r
    if np.max(np.abs(start_state(K, freqs, amp, np.degrees(x), t_on, t_in))) > 1e-9:
        raise ValueError("no start phases put the steady state at rest")
    return np.degrees(x) % 360


def period_times(t0, t1, t_phase):
    """Times k / FCLK + t_phase in [t0, t1]."""
    return filter_fit.period_times(FCLK, t_phase, t0, t1)


def fit(t, y, freqs):
    """Amplitudes and phases of the tones in samples y at times t; raises on a poor fit."""
    dc, amp, ph = measure.sine_fit(t, y, freqs)
    model = dc + sum(A * np.cos(2 * np.pi * f * t + p) for f, A, p in zip(freqs, amp, ph))
    resid = float(np.sqrt(np.mean((y - model) ** 2)))
    if not amp.min() > 0 or resid > FIT_RESIDUAL_MAX * amp.min():
        raise ValueError(f"fit residual {resid:.3g} V against a smallest tone of "
                         f"{amp.min():.3g} V: no steady response to these tones")
    return amp, ph


def tone_gains(t, vout, vin, freqs, window):
    """Gain in dB of each tone, output sampled at T_OUT over input sampled at T_IN in a period."""
    t_o, t_i = period_times(*window, T_OUT), period_times(*window, T_IN)
    a_out, _ = fit(t_o, measure.sample(t, vout, t_o), freqs)
    a_in, _ = fit(t_i, measure.sample(t, vin, t_i), freqs)
    return 20 * np.log10(a_out / a_in)


# the other records

def noise_density(path):
    """Frequencies and input-referred noise density (V/rtHz) of an ASCII noise raw file."""
    names, values = read_raw_ascii(path)
    for need in ("frequency", "inoise_spectrum"):
        if need not in names:
            raise ValueError(f"{path}: no {need} among {names[:6]}")
    f, vn = values[:, names.index("frequency")], values[:, names.index("inoise_spectrum")]
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(vn <= 0):
        raise ValueError(f"{path}: not a noise sweep (frequencies rising, densities positive)")
    return f, vn


def swing_points(log):
    """(output level a side, gain dB) from an ota_dc run log, the level 0 V included, sorted."""
    text = Path(log).read_text(encoding="utf-8")
    pts = [(float(v), float(g)) for v, g in
           re.findall(r"^gain at (\S+) v a side: (\S+) db\s*$", text, re.M)]
    g0 = re.findall(r"^gain_db = (\S+)\s*$", text, re.M)
    if len(g0) != 1 or len(pts) < 2:
        raise ValueError(f"{log}: {len(g0)} gain_db lines and {len(pts)} swing lines")
    pts.append((0.0, float(g0[0])))
    if not all(math.isfinite(v) and math.isfinite(g) for v, g in pts):
        raise ValueError(f"{log}: a gain that is not finite")
    return sorted(pts)


def run_folder(out, bench, corner):
    """The one run folder of bench at corner under a signoff sim --out folder."""
    found = sorted((Path(out) / "spec" / bench).glob(f"{corner}*"))
    found = [f for f in found if f.name == corner or f.name.startswith(corner + "_vdd")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} run folders of {bench} at {corner} under {out}")
    return found[0]


# runs

def write_config(out):
    """The plot runs' configuration and the noise sweep's deck under out; the config's path."""
    cfg = tomllib.loads((ROOT / CONFIG).read_text(encoding="utf-8"))
    limits = corner_limits(cfg)
    decks = out / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    for f in (ROOT / "benches").glob("*.spice"):
        (decks / f.name).write_text(f.read_text(encoding="utf-8"), encoding="utf-8")
    noise = (ROOT / "benches/ota_noise.sp").read_text(encoding="utf-8")
    lines = noise.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.startswith("noise v(v1p,v1n) vm1p ")]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} noise lines in benches/ota_noise.sp, expected 1")
    lines[hits[0]] = NOISE_SWEEP
    lines[0] += " (copy by doc/plots.py, swept)"
    inc = [i for i, ln in enumerate(lines) if ln.strip() == ".include ../cells/ariboost.spice"]
    if len(inc) != 1:
        raise ValueError(f"{len(inc)} includes of the filter in benches/ota_noise.sp, expected 1")
    lines[inc[0]] = f".include {ROOT / 'cells/ariboost.spice'}"
    (decks / "ota_noise_sweep.sp").write_text("\n".join(lines) + "\n", encoding="utf-8")

    text = [f"# written by doc/plots.py from {CONFIG}: the datasheet's runs",
            f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", "",
            "[models]", f"no_liberty = {toml_value(limits['models']['no_liberty'])}", "",
            "[spice]"] + [f"{k} = {toml_value(v)}" for k, v in cfg["spice"].items()]
    text += ["", "[library]"] + [f"{k} = {toml_value(v)}" for k, v in cfg["library"].items()]
    for c in cfg.get("cell", []):
        text += ["", "[[cell]]"] + [f"{k} = {toml_value(v)}" for k, v in c.items()]
    for c in limits["corner"]:
        text += ["", "[[corner]]"] + [f"{k} = {toml_value(v)}" for k, v in c.items()]
    benches = {b["name"]: b for b in cfg["bench"]}
    own = [{"name": "response", "deck": "benches/response.sp"},
           {"name": "ota_noise_sweep", "deck": str((decks / "ota_noise_sweep.sp").relative_to(ROOT))},
           {k: v for k, v in benches["ota_dc"].items()},
           {k: v for k, v in benches["startup"].items()}]
    for b in own:
        text += ["", "[[bench]]"] + [f"{k} = {toml_value(v)}" for k, v in b.items()]
    path = out / "plots.toml"
    path.write_text("\n".join(text) + "\n", encoding="utf-8")
    return path


def sim(job):
    config, bench, corner, out, at = job
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
           "--out", str(out)] + at
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (Path(str(out) + ".log")).write_text(p.stdout + p.stderr, encoding="utf-8")
    failed = re.search(r"not measured|gave no value|runs failed|no line|Error", p.stdout)
    if p.returncode != 0 or failed:
        raise RuntimeError(f"{' '.join(cmd)} failed: see {out}.log")


# plots

def figure(caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    fig.text(0.01, 0.01, textwrap.fill(caption, 118), fontsize=7, color="0.3")
    return fig, ax


def save(fig, path):
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_response(out, img):
    run = run_folder(out / "response_tt", "response", "tt")
    p = deck_params(ROOT / "benches/response.sp")
    freqs, _, _ = tones(p)
    d = measure.read_wrdata(run / "response.txt", 4)
    t0 = p["t_on"] + FIT_DELAY
    g = tone_gains(d[:, 0], d[:, 1], d[:, 3], freqs, (t0, t0 + FIT_LENGTH))
    K = netlist_K()
    fi = np.geomspace(50e3, 2e6, 400)
    hi = 20 * np.log10(np.abs(co.response(K, fi)[0]))
    ideal = 20 * np.log10(np.abs(co.response(K, freqs)[0]))
    fig, ax = figure(f"filter (analog part), tt 1.2 V 27 C, OTA extracted: {len(freqs)} tones of "
                     f"{p['a']:g} V at once, fitted per tone (benches/response.sp, "
                     f"{run.relative_to(ROOT)})")
    ax.plot(fi / 1e3, hi, color="0.6", label="ideal H(z) of the unit counts")
    ax.plot(freqs / 1e3, g, "o", color="C0", label="transistors")
    for f, gv, iv in zip(freqs, g, ideal):
        ax.annotate(f"{gv - iv:+.4f} dB", (f / 1e3, gv), textcoords="offset points",
                    xytext=(4, 6), fontsize=7)
    ax.set_xscale("log")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("gain (dB)")
    ax.axhline(-3.0, color="0.8", lw=0.8, ls=":")
    ax.grid(True, which="both", color="0.9")
    ax.legend(loc="lower left", fontsize=8)
    ax.set_title("response against frequency (labels: transistors minus ideal)", fontsize=10)
    save(fig, img / "response.png")
    return dict(zip(freqs, g - ideal))


def plot_gain(out, plain_runs, img):
    fig, ax = figure("ota_dc at 1.08 V, OTA in integrator 1 as loaded in the filter; boosted "
                     "extracted (build/plots/ota_dc_*), plain schematic (make plain, "
                     "build/plain/runs)")
    for k, c in enumerate(CORNERS):
        pts = np.array(swing_points(run_folder(out / f"ota_dc_{c}", "ota_dc", c) / "run.log"))
        ax.plot(pts[:, 0], pts[:, 1], "o-", color=f"C{k}", label=f"{c}, boosted")
    for k, c in enumerate(CORNERS[:2]):
        folder = plain_runs / f"plain_ota_dc_{c}"
        pts = np.array(swing_points(run_folder(folder, "ota_dc", c) / "run.log"))
        ax.plot(pts[:, 0], pts[:, 1], "s--", color=f"C{k}", label=f"{c}, plain")
    ax.axhline(75, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("output offset from vcm, a side (V)")
    ax.set_ylabel("DC gain (dB)")
    ax.grid(True, color="0.9")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("OTA DC gain against output level", fontsize=10)
    save(fig, img / "gain_swing.png")


def plot_settle(plain_runs, img):
    step_fs = 0.16                   # settle's --step-fs: k1 x 0.8 V
    fig, ax = figure("settle at tt 1.2 V 27 C, whole filter; boosted OTA extracted, plain OTA "
                     "schematic (make plain, build/plain/runs/*_settle_tt); each in its "
                     "worst period")
    for k, v in enumerate(("boosted", "plain")):
        folder = plain_runs / f"{v}_settle_tt"
        log = (Path(str(folder) + ".log")).read_text(encoding="utf-8")
        figs = parse_figures(log, "settle", "tt", ("worst_edge_us", "t_0p1_ns"))
        edge = figs["worst_edge_us"] * 1e-6
        d = measure.read_wrdata(run_folder(folder, "settle", "tt") / "settle.txt", SETTLE_COLUMNS)
        t, y = d[:, 0], d[:, 1]
        final = measure.sample(t, y, [edge - 50e-9 + 95e-9])[0]
        m = (t >= edge - 2e-9) & (t <= edge - 50e-9 + 95e-9 - 2e-9)   # the final value is 0
        err = np.abs(y[m] - final) / step_fs
        ax.semilogy((t[m] - edge) * 1e9, np.maximum(err, 1e-6), color=f"C{k}",
                    label=f"{v}: period at {edge * 1e6:.2f} us, 0.1 % at {figs['t_0p1_ns']:.1f} ns")
    for tol, ls in ((1e-3, "--"), (1e-4, ":")):
        ax.axhline(tol, color="0.5", lw=0.8, ls=ls)
    ax.axvline(40, color="0.5", lw=0.8)
    ax.set_ylim(1e-5, 2)
    ax.set_xlabel("time after the charge-transfer edge (ns)")
    ax.set_ylabel("|v1 - final| / full-scale step")
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=8)
    ax.set_title("integrator 1 settling after a full-scale step", fontsize=10)
    save(fig, img / "settle.png")


def plot_noise(out, img):
    fig, ax = figure("ota_noise swept (a copy of benches/ota_noise.sp): .noise of the frozen "
                     "filter, every device, referred to integrator 1's OTA input, an estimate; "
                     "OTA extracted (build/plots/noise_*); up to 100 MHz, about the main loop's "
                     "crossover, past which the referral means little")
    for k, c in enumerate(("tt", "ss_hot")):
        f, vn = noise_density(run_folder(out / f"noise_{c}", "ota_noise_sweep", c) / "noise.raw")
        m = f <= F_NOISE_MAX
        ax.loglog(f[m], vn[m] * 1e9, color=f"C{k}", label=c)
    from matplotlib.ticker import ScalarFormatter
    for axis in (ax.yaxis,):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(ScalarFormatter())
    ax.plot([1e6], [15], "v", color="0.3", label="15 nV/rtHz at 1 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=8)
    ax.set_title("OTA input-referred noise density", fontsize=10)
    save(fig, img / "noise.png")


def plot_startup(out, img):
    run = run_folder(out / "startup_tt", "startup", "tt")
    d = measure.read_wrdata(run / "startup.txt", 2 * len(STARTUP_SIGNALS))
    t = d[:, 0]
    col = {n: d[:, 2 * i + 1] for i, n in enumerate(STARTUP_SIGNALS)}
    fig, ax = figure(f"startup at tt 1.2 V 27 C, whole top with its logic, OTA extracted: 1 us "
                     f"supply ramp, reset while en is low and 17 periods after "
                     f"({run.relative_to(ROOT)})")
    for n in ("vdd", "vbn", "vbp", "vbcn", "vbcp", "vcm", "vcmi", "vcmc", "cm1", "cm2", "rdy"):
        ax.plot(t * 1e6, col[n], lw=1, label="ready" if n == "rdy" else n)
    t_en = deck_params(ROOT / "benches/startup.sp")["t_en"]
    ax.axvline(t_en * 1e6, color="0.5", lw=0.8, ls=":")
    ax.annotate("en rises", (t_en * 1e6, 0.05), xytext=(4, 0), textcoords="offset points",
                fontsize=7)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.grid(True, color="0.9")
    ax.legend(fontsize=7, ncol=5, loc="lower right")
    ax.set_title("start-up: supply, bias lines, common modes", fontsize=10)
    save(fig, img / "startup.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/plots")
    ap.add_argument("--plain", default="build/plain/runs", help="make plain's run folders")
    ap.add_argument("--img", default="doc/img")
    ap.add_argument("--no-run", action="store_true", help="plot the folders as they are")
    a = ap.parse_args(argv)
    out, img, plain_runs = ROOT / a.out, ROOT / a.img, ROOT / a.plain
    out.mkdir(parents=True, exist_ok=True)
    img.mkdir(parents=True, exist_ok=True)
    if not a.no_run:
        config = write_config(out).relative_to(ROOT)
        jobs = [(config, "response", "tt", out / "response_tt", []),
                (config, "startup", "tt", out / "startup_tt", [])]
        jobs += [(config, "ota_noise_sweep", c, out / f"noise_{c}", []) for c in ("tt", "ss_hot")]
        jobs += [(config, "ota_dc", c, out / f"ota_dc_{c}", ["--at", "vdd=1.08"])
                 for c in CORNERS]
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(sim, jobs))
    err = plot_response(out, img)
    print("response, transistors minus ideal (dB): "
          + ", ".join(f"{f / 1e3:g} kHz {e:+.4f}" for f, e in err.items()))
    plot_gain(out, plain_runs, img)
    plot_settle(plain_runs, img)
    plot_noise(out, img)
    plot_startup(out, img)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"plots: {exc}", file=sys.stderr)
        sys.exit(1)
