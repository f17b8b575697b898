"""The kit's antenna rules (SG13G2 layout rules 7.1, Ant.a..Ant.i) on the drawn mixer core.

usage: antenna.py [GDS] [--cell NAME] [--report FILE]
       (defaults build/gds/mixer_core.gds, mixer_core, build/antenna/mixer_core.lyrdb)

The sign-off runs no antenna rules, so this runs the kit's own deck
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc) in KLayout's batch mode on
one thread, then reads the report database it writes. The report is removed before the run, so an
old one can't pass. Fails (exit 1) when the tool, the deck or the GDS is missing, when KLayout
exits non-zero or times out, when the report is missing, not XML or lacks the deck's antenna
categories, and when it holds any item: zero items count as zero violations only in a report
that exists and parses.
"""

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "mixer_core.gds"
REPORT = ROOT / "build" / "antenna" / "mixer_core.lyrdb"
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "antenna.drc"
# categories the deck always writes (rules 7.1): a report without them is not this deck's
RULES = ("Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.b_Metal5", "Ant.b_TopMetal1", "Ant.d_Via1", "Ant.e_Metal5",
         "Ant.f_TopVia1", "Ant.g", "Ant.h", "Ant.i")
TIMEOUT_S = 600


class AntennaError(Exception):
    """The check could not run, or its report could not be read."""


def deck_path(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(root) / DECK
    if not deck.is_file():
        raise AntennaError(f"{deck}: the kit's antenna deck is missing")
    return deck


def read_report(path):
    """The report's violations as (category, cell, description) tuples; raises if unreadable."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no report (the deck did not write one)")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{path}: not a report database: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path}: root element {root.tag!r}, not 'report-database'")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path}: report without its categories or items section")
    names = {c.findtext("name") for c in categories.iter("category")}
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise AntennaError(f"{path}: report lacks the antenna rules {', '.join(missing)}")
    found = []
    for item in items.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        if not category:
            raise AntennaError(f"{path}: an item without a category")
        values = [v.text or "" for v in item.iter("value")]
        found.append((category, (item.findtext("cell") or "").strip(), values[0] if values else ""))
    return found


def run(gds, cell, report, pdk_root=None, klayout=None, timeout=TIMEOUT_S):
    """Run the kit's deck on gds (top cell cell) into report; returns the report's violations."""
    gds, report = Path(gds), Path(report)
    deck = deck_path(pdk_root)
    if not gds.is_file():
        raise AntennaError(f"{gds}: no GDS (make gds)")
    tool = klayout or shutil.which("klayout")
    if not tool:
        raise AntennaError("klayout is not on PATH")
    report.parent.mkdir(parents=True, exist_ok=True)
    log = report.with_suffix(".log")
    for old in (report, log):
        if old.exists():
            old.unlink()
    command = [tool, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"klayout timed out after {timeout} s") from error
    except OSError as error:
        raise AntennaError(f"klayout could not start: {error}") from error
    if done.returncode:
        tail = (done.stderr or done.stdout).strip()[-600:]
        raise AntennaError(f"klayout exited {done.returncode}: {tail}")
    return read_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--cell", default="mixer_core")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        found = run(args.gds, args.cell, args.report)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    if found:
        print(f"antenna: FAIL: {len(found)} violations of the kit's antenna rules in {args.gds} ({args.report})")
        for category, cell, where in found:
            print(f"  {category} in {cell}: {where}")
        return 1
    print(f"antenna: 0 violations of the kit's antenna rules (7.1, {len(RULES)} rule groups read) in "
          f"{args.gds}; report {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
