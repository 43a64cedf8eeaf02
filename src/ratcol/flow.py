# ---------------------------------------------------------------------------
# flow.py  routing and timing figures of the calibration logic
# ---------------------------------------------------------------------------
"""Figures of one run of flow/run.sh, read from its logs and reports.

Route violations come from the detailed router's last count. Slack comes
from the timing reports that the script writes for each corner alone. The
derate is read back from the same reports: one register path per side is
timed with the derate and again without it, and the ratio of the two delays
from the launching edge is the derate that the timer applied.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ratcol import MeasureError
from ratcol.offset import run

ROOT      = Path(__file__).resolve().parents[2]
SCRIPT    = ROOT / "flow" / "run.sh"
ROUTE_LOG = Path("logs/sky130hd/ratcol_cal/base/5_2_route.log")
CORNERS   = ["slow", "fast"]
SECTIONS  = ["checks", "setup", "hold", "derate late applied", "derate early applied",
             "derate late removed", "derate early removed", "end"]
NUMBER    = r"-?\d+(?:\.\d+)?"


# ---------------------------------------------------------------------------
# Router log
# ---------------------------------------------------------------------------
def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not found:
            raise MeasureError(f"unreadable router line: {line.strip()!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise MeasureError("the router log holds no count of violations")
    if "Complete detail routing" not in text:
        raise MeasureError("the router log does not reach the end of detailed routing")
    return counts[-1]


# ---------------------------------------------------------------------------
# Timing report
# ---------------------------------------------------------------------------
def sections(text):
    """The report's sections by name, each as its list of lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise MeasureError(f"the timer reported: {line.strip()}")
        title = re.fullmatch(r"==== (.+)", line.strip())
        if title:
            name = title.group(1)
            if name in found:
                raise MeasureError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip():
            raise MeasureError(f"text ahead of the first section: {line.strip()!r}")
    for name in SECTIONS:
        if name not in found:
            raise MeasureError(f"the timing report has no section '{name}'")
    if found["checks"] and any(line.strip() for line in found["checks"]):
        raise MeasureError("constraint checks found: " + " / ".join(line.strip() for line in found["checks"]
                                                                     if line.strip()))
    return found


def paths(lines):
    """Each path of a section: group, end points, launching edge, arrival and slack."""
    found = []
    path = None
    for line in lines:
        text = line.strip()
        if text.startswith("Startpoint:"):
            path = {"start": text.split(":", 1)[1].strip()}
            found.append(path)
            continue
        if text == "No paths found.":
            raise MeasureError("the timer found no paths")
        if path is None:
            if text:
                raise MeasureError(f"line outside a path: {text!r}")
            continue
        if text.startswith("Endpoint:"):
            path["end"] = text.split(":", 1)[1].strip()
        elif text.startswith("Path Group:"):
            path["group"] = text.split(":", 1)[1].strip()
        elif "slack" in text:
            match = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", text)
            if not match:
                raise MeasureError(f"unreadable slack line: {text!r}")
            slack = float(match.group(1))
            if (match.group(2) == "VIOLATED") != (slack < 0):
                raise MeasureError(f"slack {slack} marked {match.group(2)}")
            path["slack"] = slack
        elif "data arrival time" in text:
            match = re.fullmatch(rf"({NUMBER})\s+data arrival time", text)
            if not match:
                raise MeasureError(f"unreadable arrival line: {text!r}")
            path.setdefault("arrival", float(match.group(1)))
        elif re.search(r"clock \S+ \((rise|fall) edge\)", text) and "edge" not in path:
            match = re.fullmatch(rf"{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)", text)
            if not match:
                raise MeasureError(f"unreadable clock edge line: {text!r}")
            path["edge"] = float(match.group(1))
    for path in found:
        for key in ("end", "group", "edge", "arrival", "slack"):
            if key not in path:
                raise MeasureError(f"path from {path['start']} has no {key}")
    return found


def worst_slack(lines, side):
    found = paths(lines)
    if not found:
        raise MeasureError(f"no {side} path in the timing report")
    return min(path["slack"] for path in found)


def derate(applied, removed, side):
    """Derate applied to one path, as a fraction (0.05 for 5 %)."""
    with_derate, without = paths(applied), paths(removed)
    if len(with_derate) != 1 or len(without) != 1:
        raise MeasureError(f"the {side} derate needs one path timed with and one without the derate")
    with_derate, without = with_derate[0], without[0]
    if (with_derate["start"], with_derate["end"]) != (without["start"], without["end"]):
        raise MeasureError(f"the {side} derate compares different paths")
    delay, plain = with_derate["arrival"] - with_derate["edge"], without["arrival"] - without["edge"]
    if plain <= 0:
        raise MeasureError(f"the {side} path has no delay without derate")
    ratio = delay / plain
    return ratio - 1 if side == "late" else 1 - ratio


def corner_figures(text, corner):
    found = sections(text)
    figures = {
        f"setup_slack_{corner}_ns": worst_slack(found["setup"], "setup"),
        f"hold_slack_{corner}_ns":  worst_slack(found["hold"], "hold"),
    }
    derates = [derate(found[f"derate {side} applied"], found[f"derate {side} removed"], side)
               for side in ("late", "early")]
    return figures, min(derates)


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
def read(work):
    """Figures of the run in the folder work."""
    def text(path):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        return path.read_text(errors="replace")

    figures = {"route_violations": route_violations(text(work / ROUTE_LOG))}
    derates = []
    for corner in CORNERS:
        slacks, applied = corner_figures(text(work / f"timing_{corner}.rpt"), corner)
        figures.update(slacks)
        derates.append(applied)
    figures["derate_pct"] = 100 * min(derates)
    return figures


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description="flow figures of the calibration logic")
    parser.add_argument("--work", type=Path, default=None, help="work folder of the flow")
    parser.add_argument("--read", action="store_true", help="read an earlier run without running the flow")
    options = parser.parse_args()
    work = (options.work or work_folder()).resolve()

    if not options.read:
        finished = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT)
        if finished.returncode != 0:
            raise MeasureError(f"flow/run.sh ended with status {finished.returncode}")

    # Arrivals are read to 1 fs on paths of about 2 ns, so the derate is good
    # to about 0.001 % and is printed to 0.01 %.
    figures = read(work)
    for name, number in figures.items():
        if name == "route_violations":
            print(f"{name} = {number:d}")
        elif name == "derate_pct":
            print(f"{name} = {number:.2f}")
        else:
            print(f"{name} = {number:.4f}")
    sys.stdout.flush()


if __name__ == "__main__":
    run(main, "flow")
