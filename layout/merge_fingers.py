"""The mixer core's extracted netlist with its MOS fingers merged back into the schematic's instances.

usage: merge_fingers.py EXTRACTED SCHEMATIC OUT [--cell mixer_core]

Magic extracts one MOS instance a gate finger (152 in the core, where the schematic has 30), and every
bench that holds the core simulates that netlist: most of a transient's time is the MOS models' load,
so the fingers cost about a third of every transient of the macro (design notes, "Sign-off time: the
core's netlist"). This writes the same netlist with the fingers merged as LVS merges them, and split
again as the schematic draws its instances: the fingers of one model, one gate, one bulk, one length
and one finger width whose drain and source are the same two nets (in either order) are one parallel
group; the schematic's instances on the same nets and sizes take them in turn, each its own ng
fingers, w and its share of the group's as, ad, ps, pd (a finger drawn the other way round gives its
source's diffusion to the drain, and so on), under the schematic's instance name and orientation. A
group with no schematic counterpart (the quad's shorted end dummies, which LVS drops) stays one
instance. Every other line, the parasitic capacitors above all, is kept as it is.

So each device draws its mismatch once an instance, as in the schematic the design was sized on (the
kit scales delvto and factuo with the device's area, its length draw of 2 nm is one an instance), where
Magic's fingers would draw the length once a finger: the merged netlist's length mismatch is the
schematic's, the larger.

Fails (exit 1) on a missing or empty file, a line it can't read, a MOS without one of its sizes, an m
multiplier (not drawn here), a netlist with no MOS, and a schematic group whose fingers the extraction
does not hold in number (LVS would refuse it too).
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "as", "ad", "ps", "pd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    """The netlist can't be read or merged."""


def value(text):
    """A SPICE number with its scale suffix (1.52p, 8u, 12.347p, 1e15) as a float."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def joined_lines(text):
    """The netlist's lines with SPICE continuations (+) joined to the line they continue."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(words):
    """(name, drain, gate, source, bulk, model, {size: value}, [other key=value words]) of a MOS line."""
    name, drain, gate, source, bulk, model = words[:6]
    sizes, others = {}, []
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise MergeError(f"{name}: {word!r} is not key=value")
        key = key.lower()
        if key == "m":
            raise MergeError(f"{name}: an m multiplier, which the drawn core does not use")
        if key == "ng":
            raise MergeError(f"{name}: already has ng; a netlist is merged once")
        if key in SIZES:
            sizes[key] = value(text)
        else:
            others.append(f"{key}={text}")
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise MergeError(f"{name}: no {', '.join(missing)}")
    return name, drain, gate, source, bulk, model, sizes, others


def spice(number, unit):
    """A size in SPICE's units: metres as u, square metres as p (um2)."""
    return f"{number / 1e-6:.6g}u" if unit == "m" else f"{number / 1e-12:.6g}p"


def schematic_groups(text, cell):
    """{group key: [(name, drain, source, ng), ...]} of the schematic's MOS instances inside .subckt cell."""
    groups, inside, found = {}, False, False
    for line in joined_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif first.startswith(".ends"):
            inside = False
        elif inside and first.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            name, drain, gate, source, bulk, model = words[:6]
            sizes = {}
            for word in words[6:]:
                key, sep, text_value = word.partition("=")
                if not sep:
                    raise MergeError(f"schematic {name}: {word!r} is not key=value")
                sizes[key.lower()] = text_value
            if "m" in sizes or any(key not in sizes for key in ("w", "l")):
                raise MergeError(f"schematic {name}: needs w and l, and no m")
            ng = int(sizes.get("ng", "1"))
            finger = value(sizes["w"]) / ng
            key = (model.lower(), gate, bulk, frozenset((drain, source)), round(value(sizes["l"]) * 1e12),
                   round(finger * 1e12))
            groups.setdefault(key, []).append((name, drain, source, ng))
    if not found:
        raise MergeError(f"the schematic has no .subckt {cell}")
    if not groups:
        raise MergeError(f"the schematic's {cell} holds no MOS instance")
    return groups


def merge(text, schematic):
    """(merged netlist text, MOS fingers read, MOS instances written).

    `schematic` is {group key: [(name, drain, source, ng), ...]} from schematic_groups.
    """
    out, groups, read = [], {}, 0
    for line in joined_lines(text):
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            out.append(line)
            continue
        kind = words[0][0].upper()
        if kind in ("C", "R"):
            if len(words) != 4:
                raise MergeError(f"{words[0]}: a two-terminal element needs two nets and a value: {line!r}")
            value(words[3])
            out.append(line)
            continue
        if kind != "X" or len(words) < 4:
            raise MergeError(f"a line this script can't read: {line!r}")
        if len(words) < 6 or words[5].lower() not in MOS_MODELS:
            out.append(line)                      # the kit's resistors and capacitors, as they are
            continue
        name, drain, gate, source, bulk, model, sizes, others = parse_mos(words)
        read += 1
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(sizes["l"] * 1e12),
               round(sizes["w"] * 1e12))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "others": tuple(others), "l": sizes["l"], "w": 0.0, "ng": 0,
                           "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "line": len(out)}
            out.append(None)
        group = groups[key]
        if tuple(others) != group["others"]:
            raise MergeError(f"{name}: {others} unlike the other fingers of {group['name']} ({list(group['others'])})")
        flipped = drain != group["drain"]
        group["w"] += sizes["w"]
        group["ng"] += 1
        group["ad"] += sizes["as" if flipped else "ad"]
        group["as"] += sizes["ad" if flipped else "as"]
        group["pd"] += sizes["ps" if flipped else "pd"]
        group["ps"] += sizes["pd" if flipped else "ps"]
    if read == 0:
        raise MergeError("the netlist holds no MOS instance")
    missing = [inst[0] for key, insts in schematic.items() if key not in groups for inst in insts]
    if missing:
        raise MergeError(f"the extraction has no fingers for the schematic's {', '.join(missing)}")
    written = 0
    for key, group in groups.items():
        instances = schematic.get(key) or [(group["name"], group["drain"], group["source"], group["ng"])]
        if sum(inst[3] for inst in instances) != group["ng"]:
            raise MergeError(f"{', '.join(inst[0] for inst in instances)}: {sum(inst[3] for inst in instances)} "
                             f"fingers in the schematic, {group['ng']} extracted")
        lines = []
        for name, drain, source, ng in instances:
            # one finger's share, m of them: the fingers as extracted (each one finger of the model),
            # evaluated once
            finger = 1.0 / group["ng"]
            flipped = drain != group["drain"]
            ad, as_ = (group["as"], group["ad"]) if flipped else (group["ad"], group["as"])
            pd, ps = (group["ps"], group["pd"]) if flipped else (group["pd"], group["ps"])
            words = [name, drain, group["gate"], source, group["bulk"], group["model"],
                     f"w={spice(group['w'] * finger, 'm')}", f"l={spice(group['l'], 'm')}", f"m={ng}",
                     f"ad={spice(ad * finger, 'm2')}", f"as={spice(as_ * finger, 'm2')}",
                     f"pd={spice(pd * finger, 'm')}", f"ps={spice(ps * finger, 'm')}", *group["others"]]
            lines.append(" ".join(words))
        out[group["line"]] = "\n".join(lines)
        written += len(lines)
    names = [line.split()[0].lower() for line in "\n".join(out).split("\n") if line.split() and line[0] not in "*."]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MergeError(f"instance names {', '.join(twice)} stand twice once the schematic's names are taken")
    return "\n".join(out), read, written


def main(argv):
    cell = "mixer_core"
    if len(argv) == 5 and argv[3] == "--cell":
        cell, argv = argv[4], argv[:3]
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT [--cell NAME]")
    source, schematic_path, target = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        for path, what in ((source, "extracted netlist (signoff extract signoff/mixer_core.toml)"),
                           (schematic_path, "schematic")):
            if not path.is_file():
                raise MergeError(f"{path}: no {what}")
        text = source.read_text()
        if not text.strip():
            raise MergeError(f"{source}: empty")
        merged, read, written = merge(text, schematic_groups(schematic_path.read_text(), cell))
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* generated by layout/merge_fingers.py from {source.name} and {schematic_path.name}: "
              f"{read} MOS fingers merged into {written} instances\n")
    target.write_text(header + merged)
    print(f"merge_fingers: {read} MOS fingers -> {written} instances -> {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
