#!/usr/bin/env python3
"""Post script of ota_noise: each device group's share of the output noise, and vn_in_nv."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SUM_TOL = 0.01        # device totals' squares against onoise_spectrum squared
SHARE_TOL_PCT = 0.1   # the printed shares against 100 %
FREQ_TOL = 0.01       # the file's frequency against --freq
NAME = re.compile(r"[A-Za-z0-9_]+")


def read_raw_ascii(path):
    """Variable names and values (points x variables) of an ngspice ASCII raw file, real data.

    Header lines 'Key: value' up to 'Variables:' (Flags, No. Variables and No. Points required),
    one line per variable (index, name, type ...), 'Values:', then each point's index and first
    value on one line and its other values one a line; blank lines are skipped.  Raises on a
    missing file, a garbled header, complex data, or a value count that does not match.
    """
    with open(path, encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    header, i = {}, 0
    while True:
        if i == len(lines):
            raise ValueError(f"{path}: no 'Variables:' line")
        text = lines[i].strip()
        i += 1
        if text == "Variables:":
            break
        key, sep, value = text.partition(":")
        if not sep or not key.strip():
            raise ValueError(f"{path}:{i}: garbled header line {text[:60]!r}")
        header[key.strip()] = value.strip()
    try:
        flags, nvars, npoints = (header["Flags"].split(), int(header["No. Variables"]),
                                 int(header["No. Points"]))
    except (KeyError, ValueError) as exc:
        raise ValueError(f"{path}: garbled or missing header field {exc}") from None
    if "real" not in flags or "complex" in flags:
        raise ValueError(f"{path}: Flags {header['Flags']!r}: a noise raw file holds real data")
    if nvars < 2 or npoints < 1:
        raise ValueError(f"{path}: {nvars} variables, {npoints} points")

    names = []
    for k in range(nvars):
        tokens = lines[i].split() if i < len(lines) else []
        i += 1
        if len(tokens) < 3 or tokens[0] != str(k):
            raise ValueError(f"{path}:{i}: expected variable {k} as 'index name type'")
        names.append(tokens[1])
    if i >= len(lines) or lines[i].strip() != "Values:":
        raise ValueError(f"{path}:{i + 1}: expected 'Values:' after {nvars} variables")

    rows = [(n, line.split()) for n, line in enumerate(lines[i + 1:], i + 2) if line.strip()]
    if len(rows) != npoints * nvars:
        raise ValueError(f"{path}: {len(rows)} value lines, expected {npoints} points x {nvars} "
                         f"variables = {npoints * nvars}")
    values = np.empty((npoints, nvars))
    for k, (lineno, tokens) in enumerate(rows):
        point, var = divmod(k, nvars)
        want = [str(point)] if var == 0 else []
        if len(tokens) != len(want) + 1 or tokens[:-1] != want:
            raise ValueError(f"{path}:{lineno}: expected "
                             f"{'point ' + str(point) + ' and ' if var == 0 else ''}one value")
        try:
            values[point, var] = float(tokens[-1])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric value {tokens[-1]!r}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or infinite value")
    return names, values


def device_totals(names):
    """The onoise_<device> names that are no other onoise name plus '_' plus a suffix."""
    noise = {n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"}
    totals = [n for n in names if n in noise
              and not any(n.startswith(m + "_") for m in noise if m != n)]
    if len(set(totals)) != len(totals):
        raise ValueError("a device total appears twice in the raw file")
    if not totals:
        raise ValueError("no per-device contributions in the raw file: give the noise analysis "
                         "its points-per-summary argument")
    return totals


def parse_groups(specs, option, reserved):
    """[(name, compiled regex)] from NAME=REGEX strings; each name once, none in reserved."""
    groups = []
    for spec in specs:
        name, sep, regex = spec.partition("=")
        if not sep or not NAME.fullmatch(name) or not regex:
            raise ValueError(f"{option} {spec!r}: expected NAME=REGEX, NAME of letters, digits, "
                             f"'_'")
        if name in reserved or name in (g for g, _ in groups):
            raise ValueError(f"{option} {spec!r}: {name!r} is reserved or given twice")
        try:
            groups.append((name, re.compile(regex)))
        except re.error as exc:
            raise ValueError(f"{option} {spec!r}: {exc}") from None
    return groups


def found_nothing(option, name, rx, totals):
    return ValueError(f"{option} {name}={rx.pattern}: finds no device "
                      f"(devices: {', '.join(t[len('onoise_'):] for t in totals)})")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--file", default="noise.raw")
    p.add_argument("--freq", type=float, default=1e6, help="frequency to read, Hz")
    p.add_argument("--group", action="append", default=[], metavar="NAME=REGEX")
    p.add_argument("--vn", action="append", default=[], metavar="FIGURE=REGEX",
                   help="input-referred density of the devices REGEX finds, nV/rtHz")
    a = p.parse_args(argv)
    if not (math.isfinite(a.freq) and a.freq > 0):
        raise ValueError("--freq must be positive")
    groups = parse_groups(a.group, "--group", {"other"})
    vns = parse_groups(a.vn, "--vn", {"vn_in_nv"} | {f"share_{g}_pct" for g, _ in groups}
                       | {"share_other_pct"})

    names, values = read_raw_ascii(Path(os.environ.get("SIGNOFF_DIR", ".")) / a.file)
    if names[0] != "frequency":
        raise ValueError(f"the first variable is {names[0]!r}, not frequency")
    for need in ("inoise_spectrum", "onoise_spectrum"):
        if names.count(need) != 1:
            raise ValueError(f"{need} appears {names.count(need)} times in the raw file, not once")
    totals = device_totals(names)

    f = values[:, 0]
    j = int(np.argmin(np.abs(f - a.freq)))
    if abs(f[j] - a.freq) > FREQ_TOL * a.freq:
        raise ValueError(f"no frequency within 1 % of {a.freq:.6g} Hz (nearest {f[j]:.6g} Hz)")
    at = dict(zip(names, values[j]))          # for a repeated component name, the last: unused
    density = {n: at[n] for n in totals}
    onoise, inoise = at["onoise_spectrum"], at["inoise_spectrum"]
    if not onoise > 0 or not inoise > 0 or min(density.values()) < 0:
        raise ValueError("a noise density is negative, or onoise/inoise is not positive")
    power = {n: v * v for n, v in density.items()}
    total = onoise * onoise
    if abs(sum(power.values()) - total) > SUM_TOL * total:
        raise ValueError(f"device totals add up to {math.sqrt(sum(power.values())):.4g} V/rtHz, "
                         f"onoise_spectrum is {onoise:.4g}: not within 1 % in power")

    share = {g: 0.0 for g, _ in groups} | {"other": 0.0}
    found = set()
    for n, pw in power.items():
        device = n[len("onoise_"):]
        hits = [g for g, rx in groups if rx.search(device)]
        found.update(hits)
        share[hits[0] if hits else "other"] += 100 * pw / total
    for g, rx in groups:
        if g not in found:
            raise found_nothing("--group", g, rx, totals)
    vn = {}
    for figure, rx in vns:
        part = [pw for n, pw in power.items() if rx.search(n[len("onoise_"):])]
        if not part:
            raise found_nothing("--vn", figure, rx, totals)
        vn[figure] = inoise * math.sqrt(sum(part) / total)
    if abs(sum(share.values()) - 100) > SHARE_TOL_PCT:
        raise ValueError(f"shares add up to {sum(share.values()):.4g} %, not 100 within "
                         f"{SHARE_TOL_PCT}")
    for g, pct in share.items():
        print(f"share_{g}_pct = {pct:.6g}")
    print(f"vn_in_nv = {inoise * 1e9:.6g}")
    for figure, v in vn.items():
        print(f"{figure} = {v * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"noise_share: {exc}", file=sys.stderr)
        sys.exit(1)
