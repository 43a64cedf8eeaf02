# ---------------------------------------------------------------------------
# plots.py  generates the datasheet plots from a sign-off run
# ---------------------------------------------------------------------------
# Run: python3 doc/img/plots.py build/signoff/ratcol [--out doc/img] [--only read_cycle,...]

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

from ratcol import MeasureError
from ratcol.pattern import TRIM_BITS, calibration_window, clock_rises, column, crossings, load

CORNERS        = ["tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot"]
SAMPLES        = 20
ACCESS_LIMIT   = 4.0      # ns
ACCESS_STRETCH = 3.0      # ns
OFFSET_LIMIT   = 4.0      # mV
CODES          = 32
MID_CODE       = 16
SIZE           = (6.4, 3.6)
DPI            = 100
BEFORE_EDGE    = 1.0      # ns of the read cycle drawn ahead of its rising edge
FIGURE_LINE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sign-off run
# ---------------------------------------------------------------------------
class Run:
    """Figures of one sign-off run folder: values.csv and each run's log."""

    def __init__(self, folder):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise PlotError(f"{folder}: no spec folder, not a sign-off run")
        self._values = None
        self._logs = {}

    def values(self):
        if self._values is None:
            path = self.spec / "values.csv"
            if not path.is_file():
                raise PlotError(f"{path} is missing")
            with open(path, newline="") as handle:
                self._values = list(csv.DictReader(handle))
            if self._values and not {"row", "where", "value"} <= set(self._values[0]):
                raise PlotError(f"{path}: no row, where and value columns")
        return self._values

    def samples(self, row, corner="tt"):
        """Values of a samples row by sample number."""
        found = {}
        for entry in self.values():
            match = re.fullmatch(rf"{corner} sample (\d+)", entry["where"])
            if entry["row"] == row and match:
                found[int(match.group(1))] = float(entry["value"])
        missing = [n for n in range(1, SAMPLES + 1) if n not in found]
        if missing:
            raise PlotError(f"values.csv: row {row} lacks {corner} sample "
                            f"{', '.join(map(str, missing))}")
        return np.array([found[n] for n in range(1, SAMPLES + 1)])

    def figure(self, bench, corner, name):
        """A figure that the bench printed at the corner, from its run log."""
        folder = self.spec / bench / corner
        if (bench, corner) not in self._logs:
            logs = [folder / "command.log", folder / "run.log"]
            present = [log for log in logs if log.is_file()]
            if not present:
                raise PlotError(f"{bench}.{name} at {corner}: no run log in {folder}")
            figures = {}
            for line in present[0].read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
            self._logs[bench, corner] = (present[0], figures)
        log, figures = self._logs[bench, corner]
        if name not in figures:
            raise PlotError(f"{bench}.{name} at {corner}: not printed in {log}")
        value = figures[name]
        if not np.isfinite(value):
            raise PlotError(f"{bench}.{name} at {corner}: {value} in {log}")
        return value

    def macro_record(self, corner, nodes):
        folder = self.spec / "macro" / corner
        for path in (folder / "macro.raw", folder / "plan.json"):
            if not path.is_file():
                raise PlotError(f"{path} is missing")
        plan = json.loads((folder / "plan.json").read_text())
        try:
            time, waves = load(folder / "macro.raw", nodes)
        except MeasureError as error:
            raise PlotError(str(error)) from error
        return plan, time, waves


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, facecolor="white")
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1000} kB")


# ---------------------------------------------------------------------------
# Read cycle at tt
# ---------------------------------------------------------------------------
def moving_read(plan):
    """First walking read whose bit 0 differs from the read before it."""
    cycles = plan["cycles"]
    reads = [n for n, cycle in enumerate(cycles) if cycle["op"] == "read"]
    for previous, n in zip(reads, reads[1:]):
        if cycles[n]["section"] != "walking":
            continue
        if cycles[n]["expect"] is None or cycles[previous]["expect"] is None:
            raise PlotError(f"plan.json: read at edge {cycles[n]['index']} has no expected word")
        if (cycles[n]["expect"] ^ cycles[previous]["expect"]) & 1:
            return n
    raise PlotError("plan.json: no walking read moves bit 0")


def read_cycle(run, out):
    base = ["clk", "xmac.sae", "q0", column(0, "dl"), column(0, "dlb")]
    plan_path = run.spec / "macro" / "tt" / "plan.json"
    if not plan_path.is_file():
        raise PlotError(f"{plan_path} is missing")
    plan = json.loads(plan_path.read_text())
    n = moving_read(plan)
    cycle = plan["cycles"][n]
    wordline = f"xmac.wl{cycle['addr'] >> 1}"
    plan, time, waves = run.macro_record("tt", base + [wordline])

    level = 0.5 * float(np.max(waves["clk"]))
    try:
        rises = clock_rises(time, waves["clk"], level, plan)
    except MeasureError as error:
        raise PlotError(str(error)) from error
    start, stop = rises[n] - BEFORE_EDGE, rises[n] + plan["period_ns"]
    window = (time >= start) & (time <= stop)
    shown = time[window] - rises[n]

    figure, (top, bottom) = new_figure(2)
    for node, label in (("clk", "CLK"), (wordline, f"WL{cycle['addr'] >> 1}"), ("xmac.sae", "SAE")):
        top.plot(shown, waves[node][window], label=label)
    for node, label in ((column(0, "dl"), "DL"), (column(0, "dlb"), "DLB"), ("q0", "Q0")):
        bottom.plot(shown, waves[node][window], label=label)
    for axis in (top, bottom):
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=8, frameon=False)
        axis.grid(alpha=0.3)
    bottom.set_xlabel("time from the rising edge of CLK (ns)")
    top.set_title(f"Read of word {cycle['addr']} at tt, column 0", fontsize=10)
    save(figure, out / "read_cycle.png")


# ---------------------------------------------------------------------------
# Access at the corners
# ---------------------------------------------------------------------------
def access_corners(run, out):
    transistors = [run.figure("macro", corner, "access_ns") for corner in CORNERS]
    model = [run.figure("macro", corner, "model_access_ns") for corner in CORNERS]

    figure, (axis,) = new_figure()
    place = np.arange(len(CORNERS))
    axis.bar(place - 0.2, transistors, 0.4, label="transistors, extracted slice")
    axis.bar(place + 0.2, model, 0.4, label="model")
    axis.axhline(ACCESS_LIMIT, color="black", linewidth=1, label=f"limit {ACCESS_LIMIT} ns")
    axis.axhline(ACCESS_STRETCH, color="black", linewidth=1, linestyle="--", label=f"stretch {ACCESS_STRETCH} ns")
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, ACCESS_LIMIT * 1.15)
    axis.legend(loc="upper left", fontsize=8, frameon=False, ncol=2)
    axis.set_title("Read access, CLK to last Q bit", fontsize=10)
    save(figure, out / "access_corners.png")


# ---------------------------------------------------------------------------
# Offset of the mismatch samples
# ---------------------------------------------------------------------------
def offset_trim(run, out):
    untrimmed = run.samples("sa_offset_untrimmed")
    trimmed = run.samples("sa_offset_trimmed")

    figure, (axis,) = new_figure()
    sample = np.arange(1, SAMPLES + 1)
    axis.plot(sample, np.abs(untrimmed), "o", label="untrimmed (code 16)")
    axis.plot(sample, np.abs(trimmed), "s", label="trimmed")
    axis.axhline(OFFSET_LIMIT, color="black", linewidth=1, label=f"limit {OFFSET_LIMIT} mV")
    axis.set_xticks(sample)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset magnitude (mV)")
    axis.set_ylim(0, 1.25 * max(np.max(np.abs(untrimmed)), OFFSET_LIMIT))
    axis.legend(loc="upper right", fontsize=8, frameon=False, ncol=3)
    axis.set_title("Sense-amplifier offset at tt, 20 samples", fontsize=10)
    save(figure, out / "offset_trim.png")


# ---------------------------------------------------------------------------
# Trim transfer at the corners
# ---------------------------------------------------------------------------
def trim_transfer(run, out):
    steps = {corner: run.figure("model", corner, "step_mv") for corner in CORNERS}

    # sa_trim measures the input that balances the amplifier, which falls as
    # the code rises, so its ends are drawn negated, as shifts from code 16.
    ends = {}
    for corner in CORNERS:
        middle = run.figure("sa_trim", corner, "offset_c16_mv")
        ends[corner] = [-(run.figure("sa_trim", corner, f"offset_c{code}_mv") - middle) for code in (0, CODES - 1)]

    figure, (axis,) = new_figure()
    codes = np.arange(CODES)
    for corner in CORNERS:
        line, = axis.plot(codes, steps[corner] * (codes - MID_CODE + 0.5),
                          label=f"{corner}, {steps[corner]:.2f} mV a step")
        axis.plot([0, CODES - 1], ends[corner], "o", color=line.get_color())
    axis.plot([], [], "o", color="grey", label="sa_trim ends")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("offset moved by the trim (mV)")
    axis.legend(loc="upper left", fontsize=8, frameon=False)
    axis.grid(alpha=0.3)
    axis.set_title("Trim transfer, model and sa_trim", fontsize=10)
    save(figure, out / "trim_transfer.png")


# ---------------------------------------------------------------------------
# Calibration search of column 0 at tt
# ---------------------------------------------------------------------------
def calibration_search(run, out):
    trims = [f"xmac.t0_{k}" for k in range(TRIM_BITS)]
    plan, time, waves = run.macro_record("tt", ["clk", "rst_n", "cal_done", "q0"] + trims)

    level = 0.5 * float(np.max(waves["clk"]))
    try:
        release, done = calibration_window(time, waves, level)
    except MeasureError as error:
        raise PlotError(f"macro.raw at tt: {error}") from None

    # The trim bits of one code change a few picoseconds apart, so the code is
    # read at each rising edge, where it has settled, rather than traced.
    period = plan["period_ns"]
    edges = crossings(time, waves["clk"], level, 1)
    edges = edges[(edges > release) & (edges < done + period)]
    if not edges.size:
        raise PlotError("macro.raw at tt: no CLK rise between reset release and CAL_DONE")
    code = [sum((np.interp(edge, time, waves[node]) > level) << k for k, node in enumerate(trims)) for edge in edges]
    window = (time >= release) & (time <= done + period)

    figure, (top, bottom) = new_figure(2)
    top.step(np.append((edges - release) / period, (done + period - release) / period), code + code[-1:],
             where="post")
    top.axhline(MID_CODE, color="grey", linewidth=0.5)
    top.set_ylabel("trim code")
    top.set_ylim(-1, CODES)
    top.set_yticks([0, 8, 16, 24, 31])
    bottom.plot((time[window] - release) / period, waves["q0"][window], label="Q0")
    bottom.axvline((done - release) / period, color="grey", linestyle="--", label="CAL_DONE")
    bottom.set_ylabel("Q0 (V)")
    bottom.legend(loc="best", fontsize=8, frameon=False)
    bottom.set_xlabel("clock cycles from reset release")
    bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title("Calibration search of column 0 at tt", fontsize=10)
    save(figure, out / "calibration_search.png")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
PLOTS = {"read_cycle": read_cycle, "access_corners": access_corners, "offset_trim": offset_trim,
         "trim_transfer": trim_transfer, "calibration_search": calibration_search}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run folder.")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/ratcol")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder of the PNG files")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated plot names")
    args = parser.parse_args(argv)

    names = [name for name in args.only.split(",") if name]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plt.style.use("default")
    try:
        run = Run(args.run)
        for name in names:
            PLOTS[name](run, out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
