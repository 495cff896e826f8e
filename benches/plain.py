#!/usr/bin/env python3
"""make plain: the OTA with its boosters against the same core without them (cells/ota_plain.spice)."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ariboost.toml"
BENCHES = {"ota_dc": ("gain_db", "gain_swing_db"), "settle": ("t_0p1_ns", "t_0p01_ns")}
AT = {"ota_dc": ["--at", "vdd=1.08"], "settle": []}
LABELS = {"gain_db": "OTA DC gain at 1.08 V (dB)",
          "gain_swing_db": "same, outputs at vcm +- 0.2 V a side (dB)",
          "t_0p1_ns": "integrator 1 to 0.1 %, worst period (ns)",
          "t_0p01_ns": "integrator 1 to 0.01 %, worst period (ns)"}
OTA_LINE = re.compile(r"^(Xota\s.*\s)ota\s*$")


def swap_ota(text):
    """The filter netlist with each OTA instance's subcircuit ota replaced by ota_plain."""
    out, n = [], 0
    for line in text.splitlines():
        m = OTA_LINE.match(line)
        if m:
            line, n = m.group(1) + "ota_plain", n + 1
        out.append(line)
    if n != 2:
        raise ValueError(f"{n} ota instances found in the filter netlist, expected 2")
    return "\n".join(out) + "\n"


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"
    raise ValueError(f"cannot write {v!r} as TOML")


def corner_limits(cfg):
    """The included locked file that holds the corners (the configuration may include several)."""
    files = cfg["include"] if isinstance(cfg["include"], list) else [cfg["include"]]
    held = [tomllib.loads((ROOT / f).read_text()) for f in files]
    held = [h for h in held if "corner" in h]
    if len(held) != 1:
        raise ValueError(f"{len(held)} included files hold corners, not one")
    return held[0]


def plain_config(cfg, limits, corners, deck_dir):
    """Text of the plain configuration: cells with ota_plain, the chosen corners, both benches."""
    lines = [f"# written by benches/plain.py from {CONFIG}: the OTA without boosters",
             f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", "",
             "[models]", f"no_liberty = {toml_value(limits['models']['no_liberty'])}", "",
             "[spice]"]
    lines += [f"{k} = {toml_value(v)}" for k, v in cfg["spice"].items()]
    cells = [("ota_plain" if c == "ota" else c) for c in cfg["library"]["cells"]
             if c not in ("booster_n", "booster_p")]
    if "ota_plain" not in cells:
        raise ValueError(f"no ota among the cells of {CONFIG}")
    lib = dict(cfg["library"], cells=cells)
    lines += ["", "[library]"] + [f"{k} = {toml_value(v)}" for k, v in lib.items()]
    known = {c["name"]: c for c in limits["corner"]}
    for name in corners:
        if name not in known:
            raise ValueError(f"corner {name} is not in the limits")
        lines += ["", "[[corner]]"] + [f"{k} = {toml_value(v)}" for k, v in known[name].items()]
    benches = {b["name"]: b for b in cfg["bench"]}
    for name in BENCHES:
        b = dict(benches[name], deck=str(deck_dir / Path(benches[name]["deck"]).name))
        lines += ["", "[[bench]]"] + [f"{k} = {toml_value(v)}" for k, v in b.items()]
    return "\n".join(lines) + "\n"


def write_plain(out, corners):
    """The plain configuration and its copies under out; returns the configuration's path."""
    cells, decks = out / "cells", out / "benches"
    cells.mkdir(parents=True, exist_ok=True)
    decks.mkdir(parents=True, exist_ok=True)
    src = (ROOT / "cells/ariboost.spice").read_text()
    (cells / "ariboost.spice").write_text(
        "* written by benches/plain.py from cells/ariboost.spice: each ota is ota_plain\n"
        + swap_ota(src))
    for f in (ROOT / "benches").glob("*.spice"):
        shutil.copy(f, decks / f.name)
    cfg = tomllib.loads((ROOT / CONFIG).read_text())
    for b in cfg["bench"]:
        if b["name"] in BENCHES:
            text = (ROOT / b["deck"]).read_text()
            title, rest = text.split("\n", 1)
            (decks / Path(b["deck"]).name).write_text(
                f"{title} (copy by benches/plain.py, ota without boosters)\n{rest}")
    limits = corner_limits(cfg)
    path = out / "ariboost_plain.toml"
    path.write_text(plain_config(cfg, limits, corners, decks.relative_to(ROOT)))
    return path


def parse_figures(text, bench, corner, names):
    """Figures of one bench at one corner from signoff sim's summary line.

    The line reads 'BENCH CORNER[ more]: name=value, name=value[ and N more]'; the figures it
    leaves out are not read.  Raises when the line is missing or repeated, a value is not a
    finite number, or one of names is not on it.
    """
    lines = [ln for ln in text.splitlines()
             if re.match(rf"^{re.escape(bench)} {re.escape(corner)}[ :]", ln)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} summary lines for {bench} at {corner}, expected 1")
    head, sep, body = lines[0].partition(": ")
    if not sep:
        raise ValueError(f"unreadable summary line {lines[0]!r}")
    figs = {}
    body = re.sub(r" and \d+ more$", "", body.rstrip())
    for item in body.split(", "):
        name, eq, value = item.strip().partition("=")
        if not eq:
            raise ValueError(f"unreadable figure {item!r} in {lines[0]!r}")
        v = float(value)
        if not math.isfinite(v):
            raise ValueError(f"{name} = {value} is not finite")
        figs[name] = v
    missing = [n for n in names if n not in figs]
    if missing:
        raise ValueError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return {n: figs[n] for n in names}


def run(job):
    version, config, bench, corner, out = job
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
           "--out", str(out)] + AT[bench]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"{' '.join(cmd)} exited {p.returncode}: see {log}")
    return parse_figures(p.stdout, bench, corner, BENCHES[bench])


def table(res, corners):
    """Markdown table of both versions' figures, one row a figure and corner."""
    rows = ["| figure | corner | boosted (ota extracted) | plain (ota_plain schematic) | "
            "boosted - plain |", "|---|---|---|---|---|"]
    for bench, names in BENCHES.items():
        for name in names:
            for c in corners:
                b, p = res[("boosted", bench, c)][name], res[("plain", bench, c)][name]
                rows.append(f"| {LABELS[name]} | {c} | {b:.2f} | {p:.2f} | {b - p:+.2f} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    ap.add_argument("--out", default="build/plain")
    ap.add_argument("-j", type=int, default=2, choices=(1, 2), help="runs at once")
    a = ap.parse_args(argv)
    out = ROOT / a.out
    out.mkdir(parents=True, exist_ok=True)
    plain_cfg = write_plain(out, a.corners).relative_to(ROOT)
    jobs = [(v, cfg, bench, c, out / "runs" / f"{v}_{bench}_{c}")
            for v, cfg in (("boosted", CONFIG), ("plain", str(plain_cfg)))
            for bench in BENCHES for c in a.corners]
    with ThreadPoolExecutor(max_workers=a.j) as pool:
        figs = list(pool.map(run, jobs))
    res = {(j[0], j[2], j[3]): f for j, f in zip(jobs, figs)}
    text = ("OTA with boosters (cells/ota.spice, its drawn core extracted) against the same core "
            "without them (cells/ota_plain.spice, schematic), each in the filter with the other "
            "blocks as schematics; ota_dc at 1.08 V, settle at the corner's supply "
            "(tt 1.2 V 27 C, ss_hot 1.08 V 85 C).\n\n" + table(res, a.corners))
    (out / "plain.md").write_text(f"written by benches/plain.py\n\n{text}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"plain: {exc}", file=sys.stderr)
        sys.exit(1)
