"""Adds what Magic leaves out of its rhigh resistors: nSD (7/0) and EXTBlock (111/0) over the
body and heads, as the kit's own PCell draws them."""
import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
poly, polyres = ly.layer(5, 0), ly.layer(128, 0)
nsd, extb = ly.layer(7, 0), ly.layer(111, 0)
n = 0
for c in ly.each_cell():
    if not c.name.startswith("rhigh"):
        continue
    body = (db.Region(c.shapes(poly)) + db.Region(c.shapes(polyres))).merged()
    body = db.Region(body.bbox()).sized(round(0.18 / ly.dbu))
    c.shapes(nsd).insert(body)
    c.shapes(extb).insert(body)
    n += 1
if n == 0:
    sys.exit(f"{src}: no rhigh cell")
ly.write(dst)
