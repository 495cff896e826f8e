"""LU.b and the space beside a wide line (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), measured on a GDS"""
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm2": (134, 0)}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["m1"]}

LU_B_UM = 20.0

# rule, layer, line wider than (um), parallel run above (um), least space (um)
WIDE_SPACE = [
    ("M1.e", "m1", 0.30, 1.0, 0.22),
    ("M1.f", "m1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{k}", f"m{n}", w, run, s)
    for n in (2, 3, 4, 5)
    for k, w, run, s in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "tm2", 5.0, 50.0, 5.0),
]


class GdsError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise GdsError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        raise GdsError(f"cannot read {path}: {str(e).splitlines()[0]}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise GdsError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise GdsError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    return layout, top


def region(layout, top, ld):
    idx = layout.find_layer(*ld)
    r = db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx))
    r.merge()
    return r


def disk(r_dbu, n=64):
    # polygon circumscribing a circle of radius r_dbu, so that a point just outside r is outside
    rc = r_dbu / math.cos(math.pi / n)
    pts = [db.Point(round(rc * math.cos(2 * math.pi * (i + 0.5) / n)),
                    round(rc * math.sin(2 * math.pi * (i + 0.5) / n))) for i in range(n)]
    return db.Polygon(pts)


def grown(reg, r_dbu):
    if r_dbu <= 0:
        return reg.dup()
    out = reg.dup()
    out += reg.minkowski_sum(disk(r_dbu))
    out.merge()
    return out


def lu_b(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nsd_block = region(layout, top, NSD_BLOCK)
    pwell = region(layout, top, PWELL_BLOCK)
    nwell = region(layout, top, NWELL)
    chip = db.Region(top.bbox().enlarged(1, 1))
    substrate = chip - pwell - nwell
    nact = (activ - (psd + nsd_block)) & substrate
    ptap = (activ & psd) & substrate
    if nact.is_empty():
        return None, None
    if ptap.is_empty():
        return math.inf, nact.bbox().center()
    # least r with every N+ point inside ptap grown by r, by bisection to 1 dbu
    lo, hi = 0, 1
    while not (nact - grown(ptap, hi)).is_empty():
        lo, hi = hi, hi * 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (nact - grown(ptap, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    left = nact - grown(ptap, lo)
    far = max(left.each(), key=lambda p: p.area()).bbox().center() if not left.is_empty() \
        else nact.bbox().center()
    return hi * dbu, far


def wide_space(layout, top, layer, width, run, limit):
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    if metal.is_empty():
        return None
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    window = round(2 * limit / dbu)
    pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None,
                                   round((run + 0.001) / dbu), None)
    best = None
    for ep in pairs.each():
        d = ep.distance()
        if best is None or d < best[0]:
            best = (d, ep.bbox().center())
    if best is None:
        return window * dbu, None, False
    return best[0] * dbu, best[1], True


def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    for name, ld in NEEDED.items():
        idx = layout.find_layer(*ld)
        if idx is None or top.bbox_per_layer(idx).empty():
            raise GdsError(f"{path}: layer {name} ({ld[0]}/{ld[1]}) is missing")
    dbu = layout.dbu
    fails = []
    lines = []

    def place(name, p):
        if p is not None:
            lines.append(f"{name}_x_um = {p.x * dbu:.3f}")
            lines.append(f"{name}_y_um = {p.y * dbu:.3f}")

    v, p = lu_b(layout, top)
    if v is None:
        lines.append("# lu_b: no n+ diffusion on the substrate")
    else:
        lines.append(f"lu_b_um = {v:.3f}")
    place("lu_b", p)
    if v is not None and v > LU_B_UM:
        fails.append(f"LU.b: N+ diffusion {v:.3f} um from a substrate tie (max {LU_B_UM})")

    for rule, layer, width, run, limit in WIDE_SPACE:
        name = rule.lower().replace(".", "_")
        r = wide_space(layout, top, layer, width, run, limit)
        if r is None:
            continue
        v, p, found = r
        if not found:
            lines.append(f"# {name}: nothing within {v:.3f} um of a line wider than {width} um")
        lines.append(f"{name}_space_um = {v:.3f}")
        place(name, p)
        if found and v < limit - 1e-9:
            fails.append(f"{rule}: {v:.3f} um beside a line wider "
                         f"than {width} um over more than {run} um (min {limit})")
    return lines, fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    try:
        lines, fails = check(a.gds, a.cell)
    except GdsError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for f in fails:
        print(f"violation {f}")
    print(f"violations = {len(fails)}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
