#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger as a device of its own (284 MOS in the ota against 73 in the
schematic), which triples the cost of each whole-filter transient. Fingers with the same model,
gate, bulk, source and drain nets (either way round), length and finger width are one device:
w is their sum, ng their count, ad, as, pd and ps the sums. Everything else (capacitors,
resistors, MIM, other lines) is copied as it is. The first line written says what made the file.

    merge_fingers.py build/extracted/ota.spice build/layout/ota_merged.spice
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_lv_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a value: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def merge(lines):
    """The merged netlist's lines; raises on a MOS line it cannot read."""
    out, groups, places = [], OrderedDict(), {}
    for line in lines:
        t = line.split()
        if len(t) >= 6 and t[0][0] in "Xx" and MOS.match(t[5]):
            d, g, s, b, model = t[1:6]
            params = OrderedDict()
            for p in t[6:]:
                if "=" not in p:
                    raise ValueError(f"unreadable parameter {p!r} in {line.strip()!r}")
                k, v = p.split("=", 1)
                params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise ValueError(f"no {k} in {line.strip()!r}")
            if params.get("ng", "1") != "1":
                raise ValueError(f"already a multi-finger device: {line.strip()!r}")
            key = (model, g, b, tuple(sorted((d, s))), params["l"], params["w"])
            if key not in groups:
                groups[key] = [t[0], d, g, s, b, model, params, 0, {k: 0.0 for k in SUMMED}]
                places[key] = len(out)
                out.append(None)
            grp = groups[key]
            grp[7] += 1
            for k in SUMMED:
                if k in params:
                    grp[8][k] += value(params[k])
        else:
            out.append(line.rstrip("\n"))
    for key, (name, d, g, s, b, model, params, n, sums) in groups.items():
        fields = []
        for k, v in params.items():
            if k in SUMMED:
                v = f"{sums[k]:.6g}"
            fields.append(f"{k}={v}")
        fields.append(f"ng={n}")
        out[places[key]] = " ".join([name, d, g, s, b, model] + fields)
    return out


def main(argv):
    if len(argv) != 3:
        raise ValueError("usage: merge_fingers.py IN OUT")
    with open(argv[1], encoding="utf-8") as fh:
        lines = fh.readlines()
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise ValueError(f"{argv[1]}: no .subckt")
    out = merge(lines)
    with open(argv[2], "w", encoding="utf-8") as fh:
        fh.write(f"* written by layout/merge_fingers.py from {argv[1]}: parallel fingers merged\n")
        fh.write("\n".join(out) + "\n")
    n_in = sum(1 for l in lines if len(l.split()) > 5 and MOS.match(l.split()[5]))
    n_out = sum(1 for l in out if len(l.split()) > 5 and MOS.match(l.split()[5]))
    print(f"merge_fingers: {n_in} MOS fingers into {n_out} devices")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as exc:
        print(f"merge_fingers: {exc}", file=sys.stderr)
        sys.exit(1)
