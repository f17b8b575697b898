"""Tests of the drawn core's own checks: the pair capacitances (layout/caps.py) and the kit's
antenna deck run (layout/antenna.py), on small hand-written inputs in tests/cases/."""

import os
import shutil
from pathlib import Path

import gdstk
import pytest

import loader

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
caps = loader.load("caps", folder="layout")
antenna = loader.load("antenna", folder="layout")
CASE = (CASES / "caps_extracted.spice").read_text()


def with_line(text, line):
    return text.replace(".ends mixer_core", f"{line}\n.ends mixer_core")


def write(tmp_path, text, name="x.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- caps.py ----

def test_caps_sums_each_net_once_per_capacitor():
    totals = caps.net_capacitance(CASE)
    assert totals["ifp"] == pytest.approx(35.0e-15)      # the IFP-IFN coupling counts on both, once
    assert totals["ifn"] == pytest.approx(35.5e-15)
    assert totals["lop"] == pytest.approx(13.0e-15)      # 'lop' and 0.5f: case and suffix read
    assert totals["lon"] == pytest.approx(13.0e-15)      # 0.4fF: unit letters after the suffix
    assert totals["rfg"] == pytest.approx(45.0e-15)


def test_caps_case_passes_and_prints_the_difference(tmp_path):
    lines, failed = caps.check(write(tmp_path, CASE))
    assert failed == []
    assert "IFP 35.00 fF, IFN 35.50 fF: differ by 1.43 %" in lines[0]
    assert "LOP 13.00 fF, LON 13.00 fF: differ by 0.00 %" in lines[1]


def test_caps_difference_is_over_the_smaller_either_way():
    assert caps.pair_difference(100e-15, 102e-15) == pytest.approx(2.0)
    assert caps.pair_difference(102e-15, 100e-15) == pytest.approx(2.0)
    assert caps.pair_difference(50e-15, 100e-15) == pytest.approx(100.0)    # a factor of 2 is 100 %
    with pytest.raises(caps.CapsError):
        caps.pair_difference(0.0, 1e-15)


@pytest.mark.parametrize("extra, high", [("Cw11 IFP VSS 2e-15", "IFP"), ("Cw11 IFN VSS 2.5e-15", "IFN")])
def test_caps_unequal_pair_fails_both_ways(tmp_path, extra, high):
    lines, failed = caps.check(write(tmp_path, with_line(CASE, extra)))
    assert failed == [("IFP", "IFN")]
    assert "FAIL" in lines[0] and lines[1].endswith("ok")
    assert caps.main([str(write(tmp_path, with_line(CASE, extra)))]) == 1
    totals = caps.net_capacitance(with_line(CASE, extra))
    assert max(("IFP", "IFN"), key=lambda n: totals[n.lower()]) == high


def test_caps_lo_pair_is_judged_too(tmp_path):
    lines, failed = caps.check(write(tmp_path, with_line(CASE, "Cw11 LON VSS 0.3e-15")))
    assert failed == [("LOP", "LON")]                    # 13.3 against 13.0 fF: 2.3 %


def test_caps_missing_net_fails(tmp_path):
    text = "\n".join(line for line in CASE.splitlines() if " LON " not in f" {line} ")
    with pytest.raises(caps.CapsError, match="LON"):
        caps.check(write(tmp_path, text))


@pytest.mark.parametrize("line", ["Vx IFP 0 1", "this is not spice", "Cw11 IFP VSS abc", "Cw11 IFP 1e-15",
                                  "Cw11 IFP VSS 1e-15\n+ m=2"])
def test_caps_unparsed_line_fails(tmp_path, line):
    with pytest.raises(caps.CapsError):
        caps.check(write(tmp_path, with_line(CASE, line)))


def test_caps_missing_file_fails(tmp_path):
    with pytest.raises(caps.CapsError):
        caps.check(tmp_path / "none.spice")
    assert caps.main([str(tmp_path / "none.spice")]) == 1
    assert caps.main([str(write(tmp_path, CASE))]) == 0


# ---- antenna.py: the report ----

def test_antenna_clean_report_has_no_violation():
    assert antenna.read_report(CASES / "antenna_clean.lyrdb") == []


def test_antenna_report_items_are_violations():
    found = antenna.read_report(CASES / "antenna_violations.lyrdb")
    assert [f[0] for f in found] == ["Ant.b_Metal1", "Ant.b_Metal2"]
    assert found[0][1] == "ant_case" and found[0][2].startswith("polygon:")


def test_antenna_report_of_a_stopped_deck_fails():
    with pytest.raises(antenna.AntennaError, match="lacks the antenna rules"):
        antenna.read_report(CASES / "antenna_crashed.lyrdb")


def test_antenna_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "none.lyrdb")
    text = (CASES / "antenna_clean.lyrdb").read_text()
    with pytest.raises(antenna.AntennaError, match="not a report"):
        antenna.read_report(write(tmp_path, text[: len(text) // 2], "cut.lyrdb"))
    with pytest.raises(antenna.AntennaError, match="report-database"):
        antenna.read_report(write(tmp_path, "<?xml version='1.0'?><other/>", "other.lyrdb"))
    no_items = text.replace(" <items>\n </items>\n", "")
    with pytest.raises(antenna.AntennaError, match="items"):
        antenna.read_report(write(tmp_path, no_items, "no_items.lyrdb"))


def test_antenna_refuses_to_start_without_kit_gds_or_tool(tmp_path):
    gds = gate_gds(tmp_path / "g.gds", 1.0)
    with pytest.raises(antenna.AntennaError, match="PDK_ROOT"):
        antenna.run(gds, "ant_case", tmp_path / "r.lyrdb", pdk_root="")
    with pytest.raises(antenna.AntennaError, match="deck is missing"):
        antenna.run(gds, "ant_case", tmp_path / "r.lyrdb", pdk_root=str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError, match="no GDS"):
        antenna.run(tmp_path / "none.gds", "ant_case", tmp_path / "r.lyrdb")
    with pytest.raises(antenna.AntennaError, match="could not start"):
        antenna.run(gds, "ant_case", tmp_path / "r.lyrdb", klayout=str(tmp_path / "no_klayout"))


# ---- antenna.py: the kit's deck on a known case ----

def gate_gds(path, plate):
    """One 0.13 um2 gate (GatPoly 0.13 um over 1 um of Activ) whose poly rises through one contact
    to a Metal1 plate of plate x plate um: the ratio of Ant.b (at most 200) is plate^2 / 0.13."""
    lib = gdstk.Library("case", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ant_case")
    for (layer, (x1, y1, x2, y2)) in ((1, (0, 0, 2, 1)), (5, (0.935, -0.3, 1.065, 1.9)), (5, (0.75, 1.5, 1.25, 2.0)),
                                      (6, (0.92, 1.67, 1.08, 1.83)), (8, (0.8, 1.6, 0.8 + plate, 1.6 + plate))):
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=0))
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("plate, expected", [(5.5, "Ant.b_Metal1"), (4.5, None)])
def test_antenna_deck_finds_a_plate_over_the_ratio(tmp_path, plate, expected):
    """30.25 um2 of Metal1 on 0.13 um2 of gate is a ratio of 233 (over 200); 20.25 um2 is 156."""
    report = tmp_path / "r.lyrdb"
    report.write_text("stale")                           # an old report must not survive the run
    found = antenna.run(gate_gds(tmp_path / "g.gds", plate), "ant_case", report)
    categories = [f[0] for f in found]
    if expected is None:
        assert categories == []
    else:
        assert expected in categories and all(c.startswith("Ant.b_") for c in categories)
