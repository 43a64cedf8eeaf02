# ---------------------------------------------------------------------------
# yield_run.py  calibration yield of the model over sampled columns
# ---------------------------------------------------------------------------
import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ratcol import MeasureError
from ratcol.model_run import COLUMNS, compile_model, project_root, run_model

LIMIT_MV = 4.0
CYCLE_LIMIT = 48
MID_CODE = 16
TRANSISTOR_SAMPLES = 20
RESET_LINES = 2
CALIBRATION_LINES = 20
SIM_TIMEOUT_S = 7200
# The .noise estimate of the amplifier inside the drawn slice; it errs high
DEFAULT_NOISE_FIGURE = "noise_uv"
CONFIG = "signoff/ratcol.toml"
LIMITS = "signoff/ratcol.limits.toml"

# Timing of the model beside its calibration. Only the trim search matters
# here: no read is made, and the split stays well above any residual.
TIMING = {
    "vdd_v": 1.8, "t_clk_ns": 0.6, "t_dec_ns": 0.45, "t_timer_ns": 0.9, "i_cell_ua": 30.0, "c_dl_ff": 100.0,
    "t0_ns": 0.08, "tau_ns": 0.05, "t_out_ns": 0.35,
    "e_read_pj": 0.0, "e_write_pj": 0.0, "e_idle_pj": 0.0, "e_cal_pj": 0.0,
}


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------
def positive_integer(text):
    if not re.fullmatch(r"[0-9]+", text.strip()) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"must be a positive integer, not {text!r}")
    return int(text)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.yield_run",
                                     description="Calibration yield of the model with the real trim-search RTL.")
    parser.add_argument("--count", type=positive_integer, default=500, help="model samples per corner")
    parser.add_argument("--seed", type=positive_integer, default=1, help="seed of the sample draws")
    parser.add_argument("--noise-figure", default=DEFAULT_NOISE_FIGURE,
                        help=f"the sa_offset figure taken as decision noise, in uV (default {DEFAULT_NOISE_FIGURE})")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--figures", help="CSV of transistor figures: corner, sample, untrimmed_mv, step_mv "
                                          "and the noise figure")
    source.add_argument("--runs", help="folder of earlier sa_offset runs, one CORNER/spec/sa_offset under it")
    parser.add_argument("--work", default="build/yield", help="work folder (default build/yield)")
    parser.add_argument("--record", help="text record to write, for example doc/yield_record.txt")
    return parser.parse_args(argv)


# ---------------------------------------------------------------------------
# Transistor figures
# ---------------------------------------------------------------------------
def corner_names(root):
    corners = tomllib.loads((root / LIMITS).read_text()).get("corner", [])
    names = [corner["name"] for corner in corners]
    if not names:
        raise MeasureError(f"{LIMITS} lists no corner")
    return names


def read_figures_csv(path, noise_figure):
    """Samples per corner from a table with one row per transistor sample."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    wanted = ["corner", "sample", "untrimmed_mv", "step_mv", noise_figure]
    columns = rows[0].keys() if rows else []
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    samples = {}
    for number, row in enumerate(rows, start=2):
        try:
            figures = {name: float(row[name]) for name in wanted[2:]}
        except (TypeError, ValueError):
            raise MeasureError(f"{path} line {number}: a figure is not a number") from None
        samples.setdefault(row["corner"], []).append(figures)
    return samples


def read_runs(folder, corner, noise_figure, expected=None, lost=None):
    """Figures of every sa_offset sample run that signoff left for a corner.

    A sample whose bench stopped with its own failure line is left out and
    added to lost with that line; at least half the samples (and two) must
    remain.
    """
    runs = Path(folder) / corner / "spec" / "sa_offset"
    logs = sorted(runs.glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise MeasureError(f"{runs}: no sample run of {corner}")
    if expected is not None and len(logs) != expected:
        raise MeasureError(f"{runs}: {len(logs)} sample runs of {corner}, {expected} expected")
    samples = []
    for log in logs:
        text = log.read_text()
        failure = re.search(r"^sa_offset failed: (.*)$", text, re.MULTILINE)
        if failure:
            if lost is None:
                raise MeasureError(f"{log}: {failure.group(1)}")
            lost.append((corner, log.parent.name, failure.group(1)))
            continue
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
        missing = [name for name in ("untrimmed_mv", "step_mv", noise_figure) if name not in figures]
        if missing:
            raise MeasureError(f"{log}: no {', '.join(missing)}")
        samples.append(figures)
    needed = max(2, len(logs) // 2)
    if len(samples) < needed:
        raise MeasureError(f"{runs}: {len(samples)} sample runs of {corner} ended, at least {needed} needed")
    return samples


def simulate(root, work, corner):
    out = Path(work) / corner
    command = ["signoff", "sim", CONFIG, "sa_offset", "--corner", corner, "--samples", str(TRANSISTOR_SAMPLES),
               "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"sa_offset at {corner} ran past {SIM_TIMEOUT_S} s") from None
    (Path(work) / f"sa_offset_{corner}.log").write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row misses its limit at this corner, or when
    # a sample's bench stopped; the samples that ran to their end still stand.
    missed = result.returncode == 1 and re.search(r"^row \w+, (missed|not measured)", result.stdout, re.MULTILINE)
    if result.returncode != 0 and not missed:
        raise MeasureError(f"sa_offset at {corner} exited with status {result.returncode}")


def statistics(samples, corner, noise_figure):
    """Offset sigma, step mean and spread, and decision noise of a corner.

    sa_offset prints the untrimmed offset as a magnitude; mismatch offsets
    are symmetric about zero, so their sigma is the root mean square.
    """
    if len(samples) < 2:
        raise MeasureError(f"{corner}: {len(samples)} transistor samples, at least 2 needed")
    offsets = np.array([sample["untrimmed_mv"] for sample in samples])
    steps = np.array([sample["step_mv"] for sample in samples])
    noise = np.array([sample[noise_figure] for sample in samples]) / 1000.0
    return {"samples": len(samples),
            "offset_sigma_mv": float(np.sqrt(np.mean(offsets ** 2))),
            "step_mean_mv": float(np.mean(steps)),
            "step_sigma_mv": float(np.std(steps, ddof=1)),
            "noise_mv": float(np.sqrt(np.mean(noise ** 2)))}


# ---------------------------------------------------------------------------
# Model samples
# ---------------------------------------------------------------------------
def calibration_vectors():
    return [(0, 0, 0, 0, 0)] * RESET_LINES + [(1, 0, 0, 0, 0)] * CALIBRATION_LINES


def corner_yield(figures, corner_index, count, seed, work, image):
    rng = np.random.default_rng([seed, corner_index])
    within = columns = 0
    worst = 0.0
    failures = []
    vectors = calibration_vectors()
    for sample in range(1, count + 1):
        offsets = rng.normal(0.0, figures["offset_sigma_mv"], COLUMNS)
        steps = rng.normal(figures["step_mean_mv"], figures["step_sigma_mv"], COLUMNS)
        model_seed = int(rng.integers(1, 2 ** 31 - 1))
        params = dict(TIMING, noise_mv=figures["noise_mv"])
        params.update({f"offset_mv_{k}": float(offsets[k]) for k in range(COLUMNS)})
        params.update({f"step_mv_{k}": float(steps[k]) for k in range(COLUMNS)})

        folder = Path(work) / f"sample_{sample}"
        run = run_model(folder, params, vectors, model_seed, image=image)
        shutil.rmtree(folder)
        codes = run.figures["codes"]
        if run.figures["model_cal_cycles"] > CYCLE_LIMIT:
            raise MeasureError(f"sample {sample}: calibration took {run.figures['model_cal_cycles']:g} cycles")

        residuals = [offsets[k] + steps[k] * (codes[k] - MID_CODE + 0.5) for k in range(COLUMNS)]
        largest = max(abs(value) for value in residuals)
        if abs(largest - run.figures["model_worst_residual_mv"]) > 1e-3:
            raise MeasureError(f"sample {sample}: the model's worst residual "
                               f"{run.figures['model_worst_residual_mv']:g} mV differs from {largest:.4f} mV")
        worst = max(worst, largest)
        for k, residual in enumerate(residuals):
            columns += 1
            if abs(residual) <= LIMIT_MV:
                within += 1
            else:
                failures.append({"sample": sample, "column": k, "residual_mv": float(residual),
                                 "offset_mv": float(offsets[k]), "step_mv": float(steps[k]), "code": codes[k]})
    return {"columns": columns, "within": within, "within_pct": 100.0 * within / columns,
            "worst_mv": worst, "failures": failures}


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (FileNotFoundError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(results):
    lines = [f"{'corner':<8} {'runs':>4} {'samples':>7} {'sigma mV':>8} {'step mV':>12} {'noise mV':>8} "
             f"{'within %':>8} {'worst mV':>8} {'failures':>8}"]
    for corner, result in results.items():
        figures = result["figures"]
        lines.append(f"{corner:<8} {figures['samples']:>4d} {result['count']:>7d} {figures['offset_sigma_mv']:>8.2f} "
                     f"{figures['step_mean_mv']:>6.2f} +-{figures['step_sigma_mv']:<4.2f} "
                     f"{figures['noise_mv']:>8.3f} {result['within_pct']:>8.2f} "
                     f"{result['worst_mv']:>8.2f} {len(result['failures']):>8d}")
    return lines


def record(results, arguments, source, root, lost=()):
    lines = ["Calibration yield of the ratcol model",
             "",
             f"Run on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC at commit {commit_of(root)}",
             "by src/ratcol/yield_run.py (make yield).",
             f"Transistor figures: {source}.",
             f"Decision noise: sa_offset figure {arguments.noise_figure}, root mean square over the samples.",
             f"Model samples: {arguments.count} per corner, 16 columns each, seed {arguments.seed}. Offsets are",
             "drawn from a normal distribution with the sigma of the untrimmed transistor offsets (their",
             "root mean square), trim steps with the mean and spread of the transistor steps, and every",
             "sample is calibrated by the trim-search RTL inside the model.",
             f"A column passes when its residual offset after trim is within {LIMIT_MV} mV.",
             "Runs counts the transistor samples behind each corner's figures, samples the model samples.",
             ""]
    lines += table(results)
    lines += ["", "Transistor samples whose sa_offset run stopped, left out of the figures above:", ""]
    lines += [f"  {corner:<8} {sample:<18} {reason}" for corner, sample, reason in lost] or ["  none"]
    lines += ["", "Failures (corner, sample, column, residual after trim):", ""]
    listed = 0
    for corner, result in results.items():
        for failure in result["failures"]:
            lines.append(f"  {corner:<8} sample {failure['sample']:>4d}  column {failure['column']:>2d}  "
                         f"residual {failure['residual_mv']:>8.2f} mV  (offset {failure['offset_mv']:.2f} mV, "
                         f"step {failure['step_mv']:.2f} mV, code {failure['code']})")
            listed += 1
    if not listed:
        lines.append("  none")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def transistor_figures(arguments, root, corners, work, lost):
    if arguments.figures:
        samples = read_figures_csv(arguments.figures, arguments.noise_figure)
        source = f"the table {arguments.figures}"
        missing = [corner for corner in corners if corner not in samples]
        if missing:
            raise MeasureError(f"{arguments.figures}: no sample at {', '.join(missing)}")
    elif arguments.runs:
        samples = {corner: read_runs(arguments.runs, corner, arguments.noise_figure, lost=lost) for corner in corners}
        source = f"earlier sa_offset runs under {arguments.runs}"
    else:
        samples = {}
        for corner in corners:
            simulate(root, work, corner)
            samples[corner] = read_runs(work, corner, arguments.noise_figure, TRANSISTOR_SAMPLES, lost)
        source = (f"sa_offset runs made here, {TRANSISTOR_SAMPLES} fixed-seed mismatch samples a corner "
                  f"(signoff sim {CONFIG} sa_offset --corner CORNER --samples {TRANSISTOR_SAMPLES})")
    return {corner: statistics(samples[corner], corner, arguments.noise_figure) for corner in corners}, source


def main(argv=None):
    arguments = parse_arguments(argv)
    root = project_root()
    work = (root / arguments.work).resolve()
    try:
        corners = corner_names(root)
        work.mkdir(parents=True, exist_ok=True)
        lost = []
        figures, source = transistor_figures(arguments, root, corners, work, lost)
        image = compile_model(work / "model")
        results = {}
        for index, corner in enumerate(corners):
            result = corner_yield(figures[corner], index, arguments.count, arguments.seed, work / "model", image)
            results[corner] = dict(result, figures=figures[corner], count=arguments.count)
    except MeasureError as error:
        print(f"yield failed: {error}", file=sys.stderr)
        return 1

    text = record(results, arguments, source, root, lost)
    if arguments.record:
        Path(arguments.record).write_text(text)
    print("\n".join(table(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
