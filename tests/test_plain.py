"""benches/plain.py: the netlist swap, the written configuration, the figures read from signoff
sim's summary lines, the table's sign."""

import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "benches"))
sys.dont_write_bytecode = True
import plain  # noqa: E402

LINE = ("ota_dc tt vdd=1.08: op_diff_mv=0.15, ron_frozen_err_pct=0.0048, gain_db=88.501, "
        "gain_swing_db=83.954")


def test_swap_touches_only_the_two_ota_instances():
    src = (REPO / "cells/ariboost.spice").read_text()
    out = plain.swap_ota(src)
    a, b = src.splitlines(), out.splitlines()
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(changed) == 2
    for x, y in changed:
        assert x.startswith("Xota ") and y == x.rstrip()[:-len("ota")] + "ota_plain"


def test_swap_fails_without_two_instances():
    with pytest.raises(ValueError):
        plain.swap_ota("Xota a b ota\n")
    with pytest.raises(ValueError):
        plain.swap_ota("* nothing\n")


def test_plain_cell_has_the_ota_ports_and_core_devices():
    def subckt(path, name):
        lines = (REPO / path).read_text().splitlines()
        head = [ln for ln in lines if ln.startswith(f".subckt {name} ")]
        assert len(head) == 1
        devs = {ln.split()[0]: ln.split(";")[0].split()[1:] for ln in lines
                if ln.startswith("XM")}
        return head[0].split()[2:], devs
    ports, devs = subckt("cells/ota.spice", "ota")
    pports, pdevs = subckt("cells/ota_plain.spice", "ota_plain")
    assert pports == ports
    for name, words in devs.items():
        assert pdevs[name] == words, name


def test_config_parses_and_holds_the_plain_cell(tmp_path):
    cfg = tomllib.loads((REPO / plain.CONFIG).read_text())
    limits = plain.corner_limits(cfg)
    text = plain.plain_config(cfg, limits, ["tt", "ss_hot"], Path("build/plain/benches"))
    assert text.splitlines()[0].startswith("# written by benches/plain.py")
    got = tomllib.loads(text)
    assert "ota_plain" in got["library"]["cells"] and "ota" not in got["library"]["cells"]
    assert "cell" not in got and "fault" not in got and "include" not in got
    assert [c["name"] for c in got["corner"]] == ["tt", "ss_hot"]
    assert {b["name"]: b["deck"] for b in got["bench"]} == {
        "ota_dc": "build/plain/benches/ota_dc.sp", "settle": "build/plain/benches/settle.sp"}
    with pytest.raises(ValueError):
        plain.plain_config(cfg, limits, ["tt", "nowhere"], Path("x"))


def test_figures_from_the_summary_line():
    text = "some line\n" + LINE + "\nrow ota_dc_gain, met\n"
    got = plain.parse_figures(text, "ota_dc", "tt", ("gain_db", "gain_swing_db"))
    assert got == {"gain_db": 88.501, "gain_swing_db": 83.954}
    # the other corner's line is not read for this one
    other = LINE.replace(" tt ", " ss_hot ").replace("88.501", "84.869")
    got = plain.parse_figures(other + "\n" + text, "ota_dc", "ss_hot", ("gain_db",))
    assert got == {"gain_db": 84.869}


def test_figures_left_out_of_a_long_line_are_missing():
    text = LINE + " and 6 more"
    assert plain.parse_figures(text, "ota_dc", "tt", ("gain_swing_db",)) == {
        "gain_swing_db": 83.954}
    with pytest.raises(ValueError):
        plain.parse_figures(text, "ota_dc", "tt", ("t_0p1_ns",))


@pytest.mark.parametrize("text", [
    "",                                                   # no summary line
    LINE + "\n" + LINE,                                   # two
    LINE.replace("88.501", "eighty"),                     # garbled value
    LINE.replace("88.501", "nan"),                        # not finite
    LINE.replace("gain_db=88.501, ", ""),                 # figure missing
    LINE.replace(": ", " "),                              # no colon
])
def test_figures_fail_on_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        plain.parse_figures(text, "ota_dc", "tt", ("gain_db", "gain_swing_db"))


def test_table_difference_is_boosted_minus_plain():
    res = {}
    for v, g, t in (("boosted", 88.0, 20.0), ("plain", 46.0, 30.0)):
        res[(v, "ota_dc", "tt")] = {"gain_db": g, "gain_swing_db": g - 4}
        res[(v, "settle", "tt")] = {"t_0p1_ns": t, "t_0p01_ns": t + 10}
    rows = plain.table(res, ["tt"]).splitlines()
    gain = [r for r in rows if r.startswith("| OTA DC gain")][0]
    settle = [r for r in rows if "to 0.1 %" in r][0]
    assert gain.endswith("| 88.00 | 46.00 | +42.00 |")
    assert settle.endswith("| 20.00 | 30.00 | -10.00 |")
