"""Extracted capacitance of the mixer core's differential pairs, each pair within 2 %.

usage: caps.py [NETLIST]   (default build/extracted/mixer_core.spice, which `signoff extract
signoff/mixer_core.toml` writes; signoff's run folder holds the same netlist)

A net's capacitance is the sum of every capacitor of the extracted netlist with the net on either
terminal (Magic writes the wiring as coupling capacitors Cw between nets): what the net's driver
sees with every other net held still. The pairs IFP/IFN and LOP/LON are compared by their
difference over the smaller of the two. Fails (exit 1) on a missing or unreadable file, a line it
cannot parse, a net with no capacitor, and a pair that differs by more than 2 %.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "mixer_core.spice"
PAIRS = (("IFP", "IFN"), ("LOP", "LON"))
LIMIT_PCT = 2.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)
DEVICES = "xrmdq"    # element lines other than capacitors, read for their form only


class CapsError(Exception):
    """The netlist can't be read, or a net is missing."""


def value(token, where):
    match = NUMBER.match(token)
    if not match:
        raise CapsError(f"{where}: '{token}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def net_capacitance(text, source="netlist"):
    """Total capacitance (F) on each net, net names in lower case."""
    totals = {}
    previous = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if previous is None:
                raise CapsError(f"{where}: continuation with no line before it: {line!r}")
            if previous == "c":
                raise CapsError(f"{where}: a capacitor continued on a second line is not read: {line!r}")
            continue
        low = line.lower()
        if low.startswith((".subckt", ".ends", ".end")):
            previous = None
            continue
        kind = low[0]
        fields = line.split()
        if kind == "c":
            if len(fields) < 4:
                raise CapsError(f"{where}: capacitor without two nets and a value: {line!r}")
            farad = value(fields[3], where)
            for net in {fields[1].lower(), fields[2].lower()}:
                totals[net] = totals.get(net, 0.0) + farad
        elif kind in DEVICES:
            if len(fields) < 3:
                raise CapsError(f"{where}: element with fewer than two nodes: {line!r}")
        else:
            raise CapsError(f"{where}: line not understood: {line!r}")
        previous = kind
    return totals


def pair_difference(a, b):
    """Difference of two capacitances over the smaller one, in %."""
    small = min(a, b)
    if small <= 0:
        raise CapsError(f"pair holds a capacitance of {small} F")
    return 100.0 * abs(a - b) / small


def check(path, pairs=PAIRS, limit=LIMIT_PCT):
    """Lines to print and the pairs that differ by more than the limit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CapsError(f"{path}: {error.strerror or error}") from error
    totals = net_capacitance(text, str(path))
    lines, failed = [], []
    for a, b in pairs:
        for net in (a, b):
            if net.lower() not in totals:
                raise CapsError(f"{path}: net {net} has no capacitor in the netlist")
        ca, cb = totals[a.lower()], totals[b.lower()]
        diff = pair_difference(ca, cb)
        verdict = "ok" if diff <= limit else "FAIL"
        lines.append(f"{a} {ca * 1e15:.2f} fF, {b} {cb * 1e15:.2f} fF: differ by {diff:.2f} % "
                     f"(at most {limit:g} %) {verdict}")
        if diff > limit:
            failed.append((a, b))
    return lines, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else NETLIST
    try:
        lines, failed = check(path)
    except CapsError as error:
        print(f"caps: {error}", file=sys.stderr)
        return 1
    print(f"caps: extracted pair capacitances of {path}")
    for line in lines:
        print(f"  {line}")
    if failed:
        print("caps: FAIL: " + ", ".join(f"{a}/{b}" for a, b in failed) + f" differ by more than {LIMIT_PCT:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
