import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import coefficients  # noqa: E402

COUNTS = coefficients.netlist_counts(ROOT / "cells/ariboost.spice")


def test_figures_last_value_and_missing():
    text = "gain_db = 1.0\nnoise\ngain_db = 9.0597265420e+01\nx = -2e-3\n"
    assert bench.figures(text, ["gain_db", "x"]) == {"gain_db": 90.597265420, "x": -2e-3}
    with pytest.raises(ValueError):
        bench.figures(text, ["gain_swing_db"])
    with pytest.raises(ValueError):
        bench.figures("gain_db = nan\n", ["gain_db"])


def test_swing_gains():
    text = "gain at 0.2 v a side: 88.9335 db\ngain at -0.2 v a side: 83.9104 db\n"
    assert bench.swing_gains(text) == (88.9335, 83.9104)
    with pytest.raises(ValueError):
        bench.swing_gains("gain at 0.2 v a side: 88.9335 db\n")
    with pytest.raises(ValueError):
        bench.swing_gains("gain at 0.2 v a side: db\ngain at -0.2 v a side: 83 db\n")


def test_spice_number():
    assert bench.spice_number("2501n") == pytest.approx(2.501e-6)
    assert bench.spice_number("250k") == 250e3
    assert bench.spice_number("1meg") == 1e6
    with pytest.raises(ValueError):
        bench.spice_number("{t_en+1n}")


def test_tone_deck_schedule():
    params = bench.deck_params(ROOT / "benches/model_tone.sp")
    assert bench.tone_schedule(COUNTS, params, 3) == 25
    with pytest.raises(ValueError):
        bench.tone_schedule(COUNTS, dict(params, ph1=params["ph1"] + 90), 3)
    with pytest.raises(ValueError):
        bench.tone_schedule(COUNTS, dict(params, t_step=params["t_step"] + 5e-9), 3)


def test_write_deck(tmp_path):
    bench.write_deck(ROOT / "benches/model_tone.sp", tmp_path / "d.sp", "/h.spice", "/c.spice")
    lines = (tmp_path / "d.sp").read_text().splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /c.spice"]
    inc = [ln for ln in lines if ln.startswith(".include")][2:]
    assert inc and all(Path(ln.split()[1]).is_absolute() and Path(ln.split()[1]).exists()
                       for ln in inc)


def test_ngspice_failure_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        bench.ngspice(deck, tmp_path)
