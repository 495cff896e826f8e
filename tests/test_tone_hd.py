"""tone_hd's post script on records it writes itself: known harmonics, either order, and a
missing, garbled or short record, which must fail."""

import numpy as np
import pytest

from test_fits import figures, run
from test_post2 import fails

ARGS = ["--t-out", "95e-9", "--n-rec", "256", "--tone-bin", "5"]


def write(path, hd2_dbc, hd3_dbc, periods=330, garble=False):
    """v(t) on a 1 ns grid, each period's sample held from 60 ns to the period's end."""
    k = np.arange(periods)
    w = 2 * np.pi * 5 * k / 256
    y = 0.4 * (np.sin(w) + 10 ** (hd2_dbc / 20) * np.sin(2 * w + 0.4)
               + 10 ** (hd3_dbc / 20) * np.sin(3 * w + 1.1)) + 0.003
    t = np.arange(periods * 100) * 1e-9
    v = np.where((t % 100e-9) >= 60e-9, y[(t // 100e-9).astype(int)], 0.5)
    rows = [f"{a:.10e} {b:.10e}" for a, b in zip(t, v)]
    if garble:
        rows[len(rows) // 2] = f"{t[len(rows) // 2]:.10e} nan"
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("hd2, hd3", [(-90, -80), (-80, -90)])
def test_known_harmonics_either_order(tmp_path, hd2, hd3):
    write(tmp_path / "tone_hd.txt", hd2, hd3)
    got = figures(run("tone_hd.py", tmp_path, ARGS))
    assert got["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert got["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert got["hd_dbc"] == pytest.approx(-80, abs=0.01)
    assert got["sfdr_db"] == pytest.approx(80, abs=0.01)
    assert got["amp_v"] == pytest.approx(0.4, rel=1e-3)


def test_refuses_missing_garbled_or_short(tmp_path):
    fails("tone_hd.py", tmp_path, ARGS)                                  # no file
    write(tmp_path / "tone_hd.txt", -90, -80, garble=True)
    fails("tone_hd.py", tmp_path, ARGS)
    write(tmp_path / "tone_hd.txt", -90, -80, periods=200)              # fewer than 256 periods
    fails("tone_hd.py", tmp_path, ARGS)
    write(tmp_path / "tone_hd.txt", -90, -80)
    fails("tone_hd.py", tmp_path, ARGS[:-1] + ["4"])                     # not the tone's bin
