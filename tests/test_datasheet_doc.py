"""Tests of the datasheet's generator (doc/datasheet_figures.py) and the plot script's readers (doc/plots.py)."""

import struct
import zlib
from pathlib import Path

import numpy as np
import pytest
import loader  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    return loader.load(name, "doc")


sheet = load("datasheet_figures")
plots = load("plots")
ROWS = sheet.load_config()
ABOUT = {name: row["about"] for name, row in ROWS.items()}


def write_run(folder, values, status=None):
    """A run folder: spec/values.csv from [(row, where, value)], spec/table.md with each row's status."""
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    names = list(dict.fromkeys(row for row, _, _ in values))
    table = ["| " + " | ".join(sheet.TABLE_HEADER) + " |", "|---" * 8 + "|"]
    for name in names:
        table.append(f"| {ABOUT[name]} | x | 1 | dB | tt | 1 | 1 | {(status or {}).get(name, 'met on the schematic')} |")
    (spec / "table.md").write_text("\n".join(table) + "\n")


def test_config_holds_the_locked_and_project_rows():
    assert ROWS["cg_tt"]["min"] == 26.5 and ROWS["cg_tt"]["max"] == 29.5
    assert ROWS["s11_hg"]["figure"] == "lna_ac.s11_hg_db"
    assert "trim_centre" in ROWS and "power_blocks" in ROWS


def test_values_spread_in_either_order(tmp_path):
    write_run(tmp_path, [("cg_corners", "ss_hot", 26.2), ("cg_corners", "tt", 28.1), ("cg_corners", "ff_cold", 27.9)])
    values = sheet.read_values(tmp_path, ROWS)
    low, typical, high = sheet.spread([(w, v) for w, v, _ in values["cg_corners"]])
    assert (low, typical, high) == (26.2, [28.1], 28.1)
    write_run(tmp_path, [("cg_corners", "ff_cold", 29.0), ("cg_corners", "tt", 28.1), ("cg_corners", "ss_hot", 26.2)])
    values = sheet.read_values(tmp_path, ROWS)
    assert sheet.spread([(w, v) for w, v, _ in values["cg_corners"]]) == (26.2, [28.1], 29.0)
    # a seed at tt is not the typical value
    assert sheet.spread([("tt sample 1", 1.0), ("ss_hot", 3.0)]) == (1.0, [], 3.0)


def test_values_refuse_garbled_or_foreign_files(tmp_path):
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)                                   # no values.csv
    write_run(tmp_path, [("cg_tt", "tt", "28.1")])
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("28.1", "28,1"))              # an extra field
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)
    write_run(tmp_path, [("cg_tt", "tt", "high")])
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)
    write_run(tmp_path, [("cg_tt", "tt", "nan")])
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nno_such_row,tt,1,dB,schematic\n")
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)
    (tmp_path / "spec" / "values.csv").write_text("row,value\ncg_tt,1\n")
    with pytest.raises(sheet.SheetError):
        sheet.read_values(tmp_path, ROWS)


def test_status_is_matched_by_the_rows_text(tmp_path):
    write_run(tmp_path, [("cg_tt", "tt", 28.1), ("lo_edge", "ss_hot", 50.2)], {"lo_edge": "missed on the schematic"})
    status = sheet.read_status(tmp_path, ROWS)
    assert status == {"cg_tt": "met on the schematic", "lo_edge": "missed on the schematic"}
    assert sheet.status_text(status["lo_edge"]) == "missed"
    assert sheet.status_text("met on the schematic (stretch)") == "met (stretch)"
    table = tmp_path / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Row |", "| Name |"))
    with pytest.raises(sheet.SheetError):
        sheet.read_status(tmp_path, ROWS)
    write_run(tmp_path, [("cg_tt", "tt", 28.1)])
    table.write_text(table.read_text().replace(ABOUT["cg_tt"], "some other row"))
    with pytest.raises(sheet.SheetError):
        sheet.read_status(tmp_path, ROWS)


def test_limits_and_places_are_written_out():
    assert sheet.limit_text({"min": 26.5, "max": 29.5}) == "26.5..29.5"
    assert sheet.limit_text({"max": -10}) == "<= -10"
    assert sheet.limit_text({"min": 14, "stretch": True}) == ">= 14 (stretch)"
    assert sheet.where_text(["ss_cold", "tt", "ss_cold sample 1", "ss_cold sample 2"]) == "tt, ss_cold; 2 seeded runs"
    assert sheet.where_text(["ss_hot temp=-20.0", "ss_hot temp=85.0"]) == "ss_hot; 2 supply/temperature points"


def test_printed_figures_from_the_logs(tmp_path):
    (tmp_path / "post.log").write_text("code  8: gain 11.7 dB\ncg_db = 28.1105\nlo_leak_dbm = -91.335\n"
                                       "swing_pct = 106.5\nswing_pct = 1.065e+02\nnote: cg_db is 3\n")
    (tmp_path / "run.log").write_text("s11_hg_db = -2.057946e+01\nvctrlg#branch 4.7e-12\n")
    found = sheet.printed(tmp_path, {"cg_db", "lo_leak_dbm", "swing_pct", "s11_hg_db", "absent"})
    assert found == {"cg_db": [28.1105], "lo_leak_dbm": [-91.335], "swing_pct": [106.5, 106.5],
                     "s11_hg_db": [-20.57946]}


def make_png(chunks):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    body = b"".join(chunk(kind, data) for kind, data in chunks)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + body + chunk(b"IEND", b"")


def test_png_text_reads_the_plot_source(tmp_path):
    (tmp_path / "a.png").write_bytes(make_png([(b"tEXt", b"Source\0build/signoff/murfrontend"),
                                               (b"iTXt", b"Description\0\0\0\0\0S11 at RFIN")]))
    assert sheet.png_text(tmp_path / "a.png") == {"Source": "build/signoff/murfrontend", "Description": "S11 at RFIN"}
    (tmp_path / "b.png").write_bytes(b"GIF89a")
    with pytest.raises(sheet.SheetError):
        sheet.png_text(tmp_path / "b.png")
    (tmp_path / "c.png").write_bytes(make_png([(b"tEXt", b"Source\0x")])[:-20])
    with pytest.raises(sheet.SheetError):
        sheet.png_text(tmp_path / "c.png")


def test_splice_replaces_only_between_the_markers():
    text = f"head\n{sheet.BEGIN}\nold\n{sheet.END}\ntail\n"
    out = sheet.splice(text, [sheet.BEGIN, "new", sheet.END])
    assert out == f"head\n{sheet.BEGIN}\nnew\n{sheet.END}\ntail\n"
    with pytest.raises(sheet.SheetError):
        sheet.splice("no markers", ["x"])
    with pytest.raises(sheet.SheetError):
        sheet.splice(text + sheet.BEGIN, ["x"])
    with pytest.raises(sheet.SheetError):
        sheet.splice(f"{sheet.END}\n{sheet.BEGIN}\n", ["x"])


def test_generate_lists_rows_extras_and_what_ran_without_a_figure(tmp_path):
    write_run(tmp_path, [("cg_tt", "tt", 28.11), ("cg_corners", "tt", 28.11), ("cg_corners", "ss_cold", 26.26)])
    for where in ("tt", "ss_cold"):
        run = tmp_path / "spec" / "chain" / where
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* The cells of bench chain\n* mixer_core, extracted by Magic\n")
        (run / "post.log").write_text("cg_db = 28.1\ncg_lg_db = 11.9\nif_cm_v = 0.59\nlo_leak_lg_dbm = -106.6\n"
                                      + ("lo_leak_dbm = -91.3\n" if where == "tt" else ""))
    lines, missing = sheet.generate(tmp_path, "test run", tmp_path)
    text = "\n".join(lines)
    assert lines[0] == sheet.BEGIN and lines[-1] == sheet.END
    assert "| cg_corners |" in text and "| 26.26 | 28.11 | 28.11 | dB | tt, ss_cold | transistors, core extracted | met |" in text
    assert "| chain.lo_leak_dbm |" in text and "no value at ss_cold" in text
    assert missing == ["chain.lo_leak_dbm at ss_cold"]
    assert "bench power not in this run" in text
    assert "Bench trim is not in this run." in text


# ---- plots.py readers (matplotlib is imported only to draw) ----

def test_plots_refuse_a_run_without_the_benches(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="lna_ac"):
        plots.s11_curves(tmp_path)
    with pytest.raises(plots.PlotError, match="chain"):
        plots.if_output(tmp_path)
    with pytest.raises(plots.PlotError, match="lo_buffer"):
        plots.lo_waves(tmp_path)
    assert plots.trimmed_points(tmp_path) is None                          # not built yet: skipped, not drawn


def test_plots_s11_from_gamma(tmp_path):
    run = tmp_path / "spec" / "lna_ac" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* mixer_core, extracted by Magic\n")
    f = np.linspace(1.9e9, 3.0e9, 5)
    for mode, gamma in (("hg", 0.1), ("lg", 0.5)):
        rows = "\n".join(f"{x:.6e} {x:.6e} {gamma * np.cos(k):.9e} {gamma * np.sin(k):.9e}" for k, x in enumerate(f))
        (run / f"s11_{mode}.txt").write_text(" frequency fr gr gi\n" + rows + "\n")
    curves = plots.s11_curves(tmp_path)
    assert curves["tt"]["netlist"] == "core extracted"
    assert np.allclose(curves["tt"]["hg"][1], -20.0) and np.allclose(curves["tt"]["lg"][1], -6.0206, atol=1e-3)
    (run / "s11_lg.txt").unlink()
    with pytest.raises(plots.PlotError, match="s11_lg.txt"):
        plots.s11_curves(tmp_path)
