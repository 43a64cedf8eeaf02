# ---------------------------------------------------------------------------
# matching.py  matched-node capacitances of the extracted slice
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

from ratcol import MeasureError

# matched pairs: figure prefix, the two nets as the slice's schematic names them
PAIRS = [
    ("xa_xb",     "xsa_xa", "xsa_xb"),
    ("outn_outp", "outn",   "outp"),
    ("dl_dlb",    "dl",     "dlb"),
    ("bl0_blb0",  "bl0",    "blb0"),
    ("bl1_blb1",  "bl1",    "blb1"),
]

# nets whose coupling into both sides of a pair is compared
AGGRESSORS = [
    ("sae",   "sae"),
    ("tail",  "xsa_tail"),
    ("sel",   "sel"),
    ("sel_b", "sel_b"),
]

WIRE_NETS = [("xa_wire_ff", "xsa_xa"), ("xb_wire_ff", "xsa_xb")]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"capacitor value {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def netlist_lines(path, seen=None):
    """The lines of a SPICE file with its .include files spliced in and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasureError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            lines += netlist_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(raw)
    return lines


def capacitors(path, cell="slice"):
    """Capacitance between each pair of nets of CELL's subcircuit, in fF, keyed by frozenset."""
    between, inside, found = {}, False, False
    for line in netlist_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line cannot be read: {line.strip()}")
        first, second = words[1].lower(), words[2].lower()
        value = farads(words[3]) * 1e15
        if first != second:
            key = frozenset((first, second))
            between[key] = between.get(key, 0.0) + value
    if not found:
        raise MeasureError(f"no subcircuit {cell} in {path}")
    if not between:
        raise MeasureError(f"subcircuit {cell} in {path} holds no capacitor")
    return between


def totals(between):
    """Each net's capacitance to every other net, in fF."""
    total = {}
    for key, value in between.items():
        for net in key:
            total[net] = total.get(net, 0.0) + value
    return total


def relative_pct(first, second):
    """Difference of two capacitances over the larger one, in percent; two zeros match."""
    larger = max(abs(first), abs(second))
    return 0.0 if larger == 0 else 100.0 * abs(first - second) / larger


def figures(between):
    """Every pair's capacitances and differences, the worst difference, and XA's and XB's wire."""
    total = totals(between)
    needed = {net for _, *nets in PAIRS for net in nets} | {net for _, net in AGGRESSORS}
    missing = sorted(needed - set(total))
    if missing:
        raise MeasureError(f"the netlist lacks the matched node(s) {', '.join(missing)}")

    rows, values = [], {}
    for prefix, first, second in PAIRS:
        compared = [("total", total[first], total[second])]
        for name, net in AGGRESSORS:
            compared.append((name, between.get(frozenset((first, net)), 0.0), between.get(frozenset((second, net)), 0.0)))
        for name, a, b in compared:
            rows.append((prefix, name, a, b, relative_pct(a, b)))
        values[f"{prefix}_pct"] = max(relative_pct(a, b) for _, a, b in compared)
    values["match_worst_pct"] = max(values[f"{prefix}_pct"] for prefix, _, _ in PAIRS)
    for name, net in WIRE_NETS:
        values[name] = total[net]
    return rows, values


def report(rows, values, out=None):
    out = out or sys.stdout
    print(f"{'pair':<11}{'to':<7}{'first fF':>10}{'second fF':>11}{'diff %':>8}", file=out)
    for prefix, name, a, b, pct in rows:
        print(f"{prefix:<11}{name:<7}{a:>10.4f}{b:>11.4f}{pct:>8.2f}", file=out)
    for name, value in values.items():
        print(f"{name} = {value:.4f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="matched-node capacitances of an extracted slice")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="slice")
    arguments = parser.parse_args(argv)
    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        rows, values = figures(capacitors(path, arguments.cell))
    except MeasureError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    report(rows, values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
