#!/usr/bin/env python3
"""Command bench `model`: the block runs that feed the model, a whole-filter run, the model.

At the corner signoff gives (SIGNOFF_CORNER, _VDD, _TEMP, _CAP, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)
it runs, in $SIGNOFF_DIR, benches/model_ota.sp (the OTA's gain at the operating point and at
vcm +- 0.2 V a side, its input noise at 1 MHz through benches/noise_share.py) and
benches/model_tone.sp (the analog part at 250 kHz and full scale, then a full-scale
step of integrator 1, whose settling gives the pole and the slew rate).  The model is then fed the
transistor run's own input samples, and both outputs get the same fit.  Exits non-zero when a
simulation fails or a figure cannot be made.

err_250k_db compares nominal capacitors on both sides (the transistor run has no mismatch); the
long tone runs (sfdr_db, noise_uvrms) draw every unit with the kit's sigma and carry the noise;
hd_dbc, the largest harmonic, comes from the same runs without noise, apart from the noise floor.
hd2_195k_dbc and hd3_195k_dbc are tone_hd's record (nominal capacitors, noiseless).  model_tran_rms_mv, the rms of the two output sequences' difference in the fit window, holds
the input's sampling lag (its 1 kOhm and switch, about 1 ns), a phase and not a gain.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ariboost  # noqa: E402
import coefficients  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402

T_CLK = 1 / ariboost.FS
T_IN = 47e-9            # input sampled at the end of phase 1
T_OUT = 95e-9           # output read at the end of phase 2, as filter_fit reads it
T_EDGE = 50e-9          # integrator 1's charge-transfer edge
K_FIT_SKIP = 2          # output samples after reset left out of the fit
SFDR_N = 16384
SFDR_BINS = (79, 163, 317)  # 48.2, 99.5 and 193.5 kHz; prime, so each harmonic has a bin of its own
SFDR_SETTLE = 1000
SFDR_AMP = 0.4          # 0.8 Vpp differential
HD_N, HD_BIN, HD_SETTLE = 256, 5, 64   # benches/tone_hd.sp's record: 195.3 kHz, noiseless
SIM_MINUTES = 30
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


spice_number, deck_params = measure.spice_number, measure.deck_params


def write_deck(src, dst, header, netlist):
    """The bench deck src with signoff's header and cells first, its includes made absolute."""
    lines = Path(src).read_text(encoding="utf-8").splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if m:
            line = f".include {(Path(src).parent / m.group(1)).resolve()}"
        out.append(line)
    Path(dst).write_text("\n".join(out) + "\n", encoding="utf-8")


def ngspice(deck, cwd):
    """Runs a deck in batch mode; returns its output, raises when the run failed."""
    log = Path(cwd) / (Path(deck).stem + ".log")
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                           timeout=SIM_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{deck}: ngspice had not finished after {SIM_MINUTES} minutes") \
            from None
    text = r.stdout + r.stderr
    log.write_text(text, encoding="utf-8")
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "timestep too small" in ln.lower()]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice failed (exit {r.returncode}): "
                           f"{bad[0] if bad else text.strip().splitlines()[-1:]}; see {log}")
    return text


def figures(text, names):
    """The last value printed as 'name = number' for each of names; raises on a missing one."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in the run's output")
    return {n: found[n] for n in names}


def swing_gains(text):
    """The OTA's gains at +0.2 and -0.2 V a side, dB, from its lines 'gain at S v a side: G db'."""
    g = {}
    for m in re.finditer(r"gain at\s+([-+]?[0-9.]+)\s+v a side:\s+([-+]?[0-9.eE+-]+)\s+db", text):
        g[float(m.group(1))] = float(m.group(2))
    if set(g) != {0.2, -0.2}:
        raise ValueError(f"the OTA run printed swing gains at {sorted(g)}, "
                         "not at +0.2 and -0.2 V a side")
    return g[0.2], g[-0.2]


def tone_schedule(counts, params, k_first):
    """Checks the tone deck's phase and step: the ideal output's trough in the step's period."""
    k_step = round((params["t_step"] - 1e-9) / T_CLK)
    if abs(params["t_step"] - (k_step * T_CLK + 1e-9)) > 1e-12:
        raise ValueError("t_step is not 1 ns into a clock period")
    k = np.arange(k_first - 3000, k_step + 1)
    x = params["a1"] * np.sin(2 * np.pi * params["f1"] * (k * T_CLK + T_IN)
                              + math.radians(params["ph1"]))
    y = ariboost.Biquad(ariboost.unit_caps(counts, 1e-13)).run(x)
    cycle = int(round(ariboost.FS / params["f1"]))
    if y[-1] > y[-cycle:].min() + 0.01 * params["a1"]:
        raise ValueError(f"ph1 {params['ph1']} deg does not put the ideal output's trough in "
                         f"period {k_step}")
    return k_step


def main():
    env = os.environ
    run_dir = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    counts = coefficients.netlist_counts(ROOT / "cells/ariboost.spice")
    pdk = env.get("PDK_ROOT", "/opt/pdk")
    cu = ariboost.cmim_unit(pdk, env.get("SIGNOFF_CAP", "typ"), counts["cu_w_um"])
    sigma_unit = ariboost.cmim_sigma(pdk) / counts["cu_w_um"]
    out = {}

    tone_src = ROOT / "benches/model_tone.sp"
    params = deck_params(tone_src)
    k_first = round(params["t_en"] / T_CLK)
    k_step = tone_schedule(counts, params, k_first)

    for name in ("model_ota", "model_tone"):
        write_deck(ROOT / f"benches/{name}.sp", run_dir / f"{name}.sp", header, netlist)

    text = ngspice(run_dir / "model_ota.sp", run_dir)
    out.update(figures(text, ["gain_db"]))
    g_pos, g_neg = swing_gains(text)
    out.update(gain_pos_db=g_pos, gain_neg_db=g_neg, gain_swing_db=min(g_pos, g_neg))
    r = subprocess.run([sys.executable, str(ROOT / "benches/noise_share.py"), "--file", "noise.raw",
                        "--freq", "1e6", "--vn", "vn_nv=xi1.xota."], cwd=run_dir,
                       env=dict(env, SIGNOFF_DIR=str(run_dir)), capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"noise_share.py failed: {r.stderr.strip()}")
    out["vn_nv"] = figures(r.stdout, ["vn_nv"])["vn_nv"]
    ngspice(run_dir / "model_tone.sp", run_dir)

    d = measure.read_wrdata(run_dir / "model_tone.txt", 6)
    t, vout, vin, v1 = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    tau, slew, t_transfer, step = model_fit.settle_fit(t, v1, k_step * T_CLK + T_EDGE,
                                                       k_step * T_CLK + T_OUT)
    out.update(tau_ns=tau * 1e9, slew_v_per_us=slew * 1e-6, t_transfer_ns=t_transfer * 1e9,
               step_v=step)

    db = lambda g: 10 ** (g / 20)
    ota = ariboost.Ota(a0=db(out["gain_db"]), a_pos=db(g_pos), a_neg=db(g_neg), tau=tau,
                       slew=slew, t_transfer=t_transfer, vn=out["vn_nv"] * 1e-9)
    k = np.arange(k_first, k_step + 1)
    x = measure.sample(t, vin, k * T_CLK + T_IN)
    y_tran = measure.sample(t, vout, k * T_CLK + T_OUT)
    y_model = ariboost.Biquad(ariboost.unit_caps(counts, cu), ota, temp_k).run(x)
    fit = k >= k_first + K_FIT_SKIP
    modes = ariboost.poles(counts)
    f1 = params["f1"]
    a_in = model_fit.tone_amplitude(k[fit][:-1], x[fit][:-1], f1, ariboost.FS)
    gm = model_fit.tone_amplitude(k[fit], y_model[fit], f1, ariboost.FS, modes) / a_in
    gt = model_fit.tone_amplitude(k[fit], y_tran[fit], f1, ariboost.FS, modes) / a_in
    out["model_250k_db"] = 20 * math.log10(gm)
    out["tran_250k_db"] = 20 * math.log10(gt)
    out["err_250k_db"] = abs(out["model_250k_db"] - out["tran_250k_db"])
    out["model_tran_rms_mv"] = float(np.sqrt(np.mean((y_model - y_tran)[fit] ** 2))) * 1e3

    seed = int(env.get("SIGNOFF_SEED") or 1)
    rng = np.random.default_rng(seed)
    caps_mm = ariboost.unit_caps(counts, cu, sigma_unit, rng)
    sfdr, hd = {}, {}
    for b in SFDR_BINS:
        n = np.arange(SFDR_SETTLE + SFDR_N)
        xs = SFDR_AMP * np.sin(2 * np.pi * b * n / SFDR_N)
        ys = ariboost.Biquad(caps_mm, ota, temp_k, noise=True, seed=seed + b).run(xs)
        sfdr[b] = model_fit.sfdr_db(ys[SFDR_SETTLE:], b)
        quiet_tone = ariboost.Biquad(caps_mm, ota, temp_k).run(xs)
        hd[b] = model_fit.harmonics_dbc(quiet_tone[SFDR_SETTLE:], b)
        out[f"sfdr_{b * ariboost.FS / SFDR_N / 1e3:.0f}k_db"] = sfdr[b]
    out["sfdr_db"] = measure.worst(sfdr.values(), "min")
    out["hd_dbc"] = measure.worst(hd.values(), "max")
    n = np.arange(HD_SETTLE + HD_N)
    xs = SFDR_AMP * np.sin(2 * np.pi * HD_BIN * n / HD_N)
    ys = ariboost.Biquad(ariboost.unit_caps(counts, cu), ota, temp_k).run(xs)[HD_SETTLE:]
    for k, level in model_fit.harmonic_levels_dbc(ys, HD_BIN, (2, 3)).items():
        out[f"hd{k}_195k_dbc"] = level
    quiet = ariboost.Biquad(caps_mm, ota, temp_k, noise=True, seed=seed).run(np.zeros(20000))
    out["noise_uvrms"] = float(np.std(quiet[1000:])) * 1e6
    out["sigma_unit_pct"] = sigma_unit * 100
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
