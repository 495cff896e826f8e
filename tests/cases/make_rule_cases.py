"""Small GDS layouts for tests/test_rules.py: a clean one, one with a violation of each rule, a
missing layer and a garbled file. Written to a folder given on the command line."""
import os
import sys

import klayout.db as db

ACTIV, NSD, PSD, NWELL, CONT = (1, 0), (7, 0), (14, 0), (31, 0), (6, 0)
M = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, ld, x1, y1, x2, y2):
        li = self.layout.layer(*ld)
        self.top.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(path)


def nmos_and_tie(c, gap, x0=0.0, y0=0.0, nwell_pmos=True):
    # substrate tie 1 x 1 um, then an N+ diffusion 2 um long whose far end is gap from the tie
    c.box(ACTIV, x0, y0, x0 + 1, y0 + 1)
    c.box(PSD, x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2)
    c.box(M["m1"], x0 + 0.1, y0 + 0.1, x0 + 0.9, y0 + 0.9)
    c.box(ACTIV, x0 + 1 + gap - 2, y0, x0 + 1 + gap, y0 + 1)
    c.box(NSD, x0 + 1 + gap - 2.2, y0 - 0.2, x0 + 1 + gap + 0.2, y0 + 1.2)
    if nwell_pmos:
        # a p+ diffusion in an nwell far away is not a tie, and needs none
        c.box(NWELL, x0 + 60, y0 - 1, x0 + 66, y0 + 3)
        c.box(ACTIV, x0 + 61, y0, x0 + 65, y0 + 1)
        c.box(PSD, x0 + 60.8, y0 - 0.2, x0 + 65.2, y0 + 1.2)


def pair(c, layer, w, space, run, x0, y0):
    # a wide line w x run and a narrow 0.2 um line beside it over the same run
    c.box(M[layer], x0, y0, x0 + w, y0 + run)
    c.box(M[layer], x0 + w + space, y0, x0 + w + space + 0.3, y0 + run)


CLEAN = {"tie": 15.0, "m1_e": 0.23, "m3_e": 0.25, "m2_f": 0.61, "tm2_br": 5.1}
BAD = {"tie": 25.0, "m1_e": 0.21, "m3_e": 0.23, "m2_f": 0.55, "tm2_br": 4.5}
RULE = {"tie": "LU.b", "m1_e": "M1.e", "m3_e": "M3.e", "m2_f": "M2.f", "tm2_br": "TM2.bR"}


def draw(c, v):
    nmos_and_tie(c, v["tie"])
    pair(c, "m1", 0.5, v["m1_e"], 2.0, 0, 10)
    pair(c, "m3", 0.5, v["m3_e"], 2.0, 0, 20)
    pair(c, "m2", 11.0, v["m2_f"], 11.0, 10, 10)
    c.box(M["tm2"], 30, 10, 36, 70)
    c.box(M["tm2"], 36 + v["tm2_br"], 10, 36 + v["tm2_br"] + 3, 70)


def write_cases(out):
    os.makedirs(out, exist_ok=True)
    paths = {}

    c = Case("clean")
    draw(c, CLEAN)
    paths["clean"] = os.path.join(out, "clean.gds")
    c.write(paths["clean"])

    for k in CLEAN:
        v = dict(CLEAN)
        v[k] = BAD[k]
        c = Case(f"bad_{k}")
        draw(c, v)
        paths[k] = os.path.join(out, f"bad_{k}.gds")
        c.write(paths[k])

    c = Case("bad_all")
    draw(c, BAD)
    paths["all"] = os.path.join(out, "bad_all.gds")
    c.write(paths["all"])

    # farthest N+ corner 10 x 12 um from the tie's corner: 15.62 um
    c = Case("diagonal")
    c.box(ACTIV, 0, 0, 1, 1)
    c.box(PSD, -0.2, -0.2, 1.2, 1.2)
    c.box(M["m1"], 0.1, 0.1, 0.9, 0.9)
    c.box(ACTIV, 10, 12, 11, 13)
    paths["diagonal"] = os.path.join(out, "diagonal.gds")
    c.write(paths["diagonal"])

    # a substrate tie and metal, no n+ diffusion (a capacitor array)
    c = Case("no_nplus")
    c.box(ACTIV, 0, 0, 1, 1)
    c.box(PSD, -0.2, -0.2, 1.2, 1.2)
    c.box(M["m1"], 0.1, 0.1, 0.9, 0.9)
    paths["no_nplus"] = os.path.join(out, "no_nplus.gds")
    c.write(paths["no_nplus"])

    c = Case("no_psd")
    c.box(ACTIV, 0, 0, 2, 1)
    c.box(M["m1"], 0, 0, 2, 1)
    paths["no_psd"] = os.path.join(out, "no_psd.gds")
    c.write(paths["no_psd"])

    c = Case("clean")
    draw(c, CLEAN)
    good = os.path.join(out, "clean_copy.gds")
    c.write(good)
    data = bytearray(open(good, "rb").read())
    paths["garbled"] = os.path.join(out, "garbled.gds")
    with open(paths["garbled"], "wb") as f:
        f.write(data[:40] + bytes(range(256)) * 4 + data[len(data) // 2:])
    os.remove(good)

    paths["missing"] = os.path.join(out, "missing.gds")
    return paths


if __name__ == "__main__":
    for k, p in write_cases(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases").items():
        print(k, p)
