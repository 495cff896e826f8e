#!/usr/bin/env python3
"""Post script of ota_loop: phase margin and unity-gain frequency of each probed loop."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

FIXED_LINE = re.compile(r"([^\s=]+)\s*=\s*(\S+)")


def read_fixed_file(path):
    """[(NAME, VALUE text, where)] of the `NAME = VALUE` lines of a file of fixed values."""
    out = []
    with open(path, encoding="utf-8") as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            m = FIXED_LINE.fullmatch(text)
            if not m:
                raise ValueError(f"{path}:{lineno}: expected 'NAME = VALUE', got {text[:60]!r}")
            out.append((m[1], m[2], f"{path}:{lineno}"))
    return out


def fixed_values(pair_names, specs, files, folder):
    """{NAME: value} from --fixed NAME=VALUE and --fixed-file lines; each name once, > 0."""
    entries = []
    for spec in specs:
        name, sep, text = spec.partition("=")
        if not sep or not name.strip():
            raise ValueError(f"--fixed {spec!r}: expected NAME=VALUE")
        entries.append((name.strip(), text.strip(), f"--fixed {spec!r}"))
    for file in files:
        entries += read_fixed_file(folder / file)
    values = {}
    for name, text, where in entries:
        if name in values or name in pair_names:
            raise ValueError(f"{where}: {name!r} is already a --pair or --fixed name")
        try:
            v = float(text)
        except ValueError:
            raise ValueError(f"{where}: {text!r} is not a number") from None
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"{where}: {name} = {text} must be positive")
        values[name] = v
    return values


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--pair", nargs=2, action="append", required=True, metavar=("NAME", "FILE"))
    p.add_argument("--group", action="append", default=[], metavar="PREFIX=FIGURE")
    p.add_argument("--ratio", nargs=3, action="append", default=[],
                   metavar=("FIGURE", "NUM", "DEN"))
    p.add_argument("--fixed", action="append", default=[], metavar="NAME=VALUE",
                   help="a frequency computed elsewhere, Hz")
    p.add_argument("--fixed-file", action="append", default=[], metavar="FILE")
    p.add_argument("--below-one", nargs=2, action="append", default=[], metavar=("NAME", "FILE"),
                   help="a loop that a switch breaks: prints tpeak_NAME, the largest |T|, and "
                        "fails unless it stays below 1 at every frequency")
    p.add_argument("--band", nargs=2, action="append", default=[], metavar=("NAME", "FILE"),
                   help="a loop that may cross unity in a band: the least margin over its "
                        "crossings, or its peak |T| when it stays below 1")
    a = p.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # names, figures and fixed values are checked before any loop is read
    pair_names = {name for name, _ in a.pair}
    values = fixed_values(pair_names, a.fixed, a.fixed_file, folder)
    taken = {f"{x}_{n}_{u}" for n in pair_names for x, u in (("pm", "deg"), ("fu", "hz"))}
    taken |= {spec.partition("=")[2] for spec in a.group}
    for figure, num, den in a.ratio:
        unknown = [n for n in (num, den) if n not in values and n not in pair_names]
        if unknown:
            raise ValueError(f"--ratio {figure} {num} {den}: {', '.join(unknown)} is neither a "
                             f"--pair nor a --fixed name")
        if figure in taken:
            raise ValueError(f"--ratio {figure}: {figure} is already a margin figure")

    out = []                       # printed only once every figure is in hand
    margins, printed = {}, set()
    for name, file in a.pair:
        if name in margins:
            raise ValueError(f"pair name {name!r} given twice")
        d = measure.read_wrdata(folder / file, 4)
        pm, fu = measure.loop_margin(d[:, 0], d[:, 1] + 1j * d[:, 3])
        margins[name] = pm
        values[name] = fu
        out.append(f"pm_{name}_deg = {pm:.6g}")
        out.append(f"fu_{name}_hz = {fu:.6g}")
        printed |= {f"pm_{name}_deg", f"fu_{name}_hz"}
    for name, file in a.below_one:
        if name in pair_names:
            raise ValueError(f"--below-one {name}: also a --pair name")
        d = measure.read_wrdata(folder / file, 4)
        peak = measure.peak_loop_gain(d[:, 0], d[:, 1] + 1j * d[:, 3])
        if peak >= 1:
            raise ValueError(f"--below-one {name}: |T| reaches {peak:.4g}; the loop crosses "
                             "unity, so its margin must be measured with --pair")
        out.append(f"tpeak_{name} = {peak:.6g}")
    for name, file in a.band:
        if name in pair_names or name in margins:
            raise ValueError(f"--band {name}: name given twice")
        d = measure.read_wrdata(folder / file, 4)
        T = d[:, 1] + 1j * d[:, 3]
        pms, _ = measure.crossing_margins(d[:, 0], T)
        if pms:
            margins[name] = measure.worst(pms, "min")
            out.append(f"pm_{name}_deg = {margins[name]:.6g}")
        else:
            out.append(f"tpeak_{name} = {measure.peak_loop_gain(d[:, 0], T):.6g}")
    for spec in a.group:
        prefix, sep, figure = spec.partition("=")
        if not sep or not prefix or not figure:
            raise ValueError(f"--group {spec!r}: expected PREFIX=FIGURE")
        members = [pm for name, pm in margins.items() if name.startswith(prefix)]
        if not members:
            raise ValueError(f"--group {spec!r}: no pair name starts with {prefix!r}")
        if figure in printed:
            raise ValueError(f"--group {spec!r}: {figure} is already printed")
        printed.add(figure)
        out.append(f"{figure} = {measure.worst(members, 'min'):.6g}")
    ratios = {}
    for figure, num, den in a.ratio:
        ratios.setdefault(figure, []).append(values[num] / values[den])
    for figure, members in ratios.items():
        out.append(f"{figure} = {measure.worst(members, 'min'):.6g}")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: a message and a non-zero exit
        print(f"loop_fit: {exc}", file=sys.stderr)
        sys.exit(1)
