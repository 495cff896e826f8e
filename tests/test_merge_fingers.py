"""Tests of layout/merge_fingers.py on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "layout"))
import merge_fingers as mf  # noqa: E402

NET = """* test
.subckt t a b c vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=2.5u w=2u l=1u
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X3 a g c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
C0 a b 1e-15
X5 a b rhigh w=0.5u l=10u
.ends t
"""


def test_parallel_fingers_merge_and_others_stay():
    out = mf.merge(NET.splitlines(True))
    mos = [l for l in out if "sg13_lv_nmos" in l]
    assert len(mos) == 3                              # X0 X1 X2 merged; X3, X4 apart
    m = mos[0].split()
    p = dict(x.split("=") for x in m[6:])
    assert p["ng"] == "3" and float(p["w"]) == pytest.approx(6e-6)
    assert float(p["as"]) == pytest.approx(0.38e-12 * 2 + 0.5e-12)
    assert float(p["ps"]) == pytest.approx(2.38e-6 * 2 + 2.5e-6)
    assert "C0 a b 1e-15" in out and "X5 a b rhigh w=0.5u l=10u" in out
    assert any(l.startswith("X3 a g c") for l in out) and any("l=0.5u" in l for l in mos)


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sg13_lv_nmos w=2u\n",                # no l
    "X0 a g b vss sg13_lv_nmos w=2u l=1u junk\n",      # unreadable parameter
    "X0 a g b vss sg13_lv_nmos w=2x l=1u ad=1q\n",     # garbled value
])
def test_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        mf.merge([".subckt t a b\n", bad, ".ends\n"])


def test_missing_file_fails(tmp_path):
    proc = subprocess.run([sys.executable, str(REPO / "layout" / "merge_fingers.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and not (tmp_path / "out.spice").exists()
