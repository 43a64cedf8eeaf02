# ---------------------------------------------------------------------------
# model_run.py  parameters, vectors and runs of the ratcol model
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from ratcol import MeasureError

PACKAGE_ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/ratcol_cal.sv", "model/ratcol_model.sv", "model/ratcol_model_run.sv"]
COLUMNS = 16
WORDS = 16
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600

PARAMETERS = (["vdd_v", "t_clk_ns", "t_dec_ns", "t_timer_ns", "i_cell_ua", "c_dl_ff", "t0_ns", "tau_ns",
               "t_out_ns", "noise_mv"]
              + [f"offset_mv_{k}" for k in range(COLUMNS)]
              + [f"step_mv_{k}" for k in range(COLUMNS)]
              + ["e_read_pj", "e_write_pj", "e_idle_pj", "e_cal_pj"])

ALWAYS = ["model_reads", "model_read_errors", "model_cal_cycles", "model_worst_residual_mv"]
WITH_READS = ["model_access_ns", "model_split_mv"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
CODES = re.compile(r"^codes =((?: \d+){16})$")
READ = re.compile(rf"^read (\d+) (\d+) ([0-9a-fA-FxXzZ]{{4}}) ([0-9a-f]{{4}}|----) ({NUMBER}) ({NUMBER})$")


class ModelRun(NamedTuple):
    figures: dict
    reads: list


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------
def write_params(path, params):
    """One 'name value' line per model parameter; every name exactly once."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = sorted(name for name in params if name not in PARAMETERS)
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    if unknown:
        raise MeasureError(f"unknown model parameters: {', '.join(unknown)}")
    lines = []
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not a finite number: {value!r}")
        lines.append(f"{name:<12} {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def vector_fields(cycle):
    if isinstance(cycle, dict):
        try:
            return [cycle[key] for key in ("rst_n", "ce", "we", "addr", "data")]
        except KeyError as error:
            raise MeasureError(f"vector {cycle} has no {error.args[0]}") from None
    fields = list(cycle)
    if len(fields) != 5:
        raise MeasureError(f"vector {cycle} needs rst_n, ce, we, addr and data")
    return fields


def write_vectors(path, cycles):
    """One line per rising edge: rst_n ce we addr data_hex."""
    lines = []
    for cycle in cycles:
        rst_n, ce, we, addr, data = vector_fields(cycle)
        if any(bit not in (0, 1) for bit in (rst_n, ce, we)):
            raise MeasureError(f"vector {cycle}: rst_n, ce and we must be 0 or 1")
        if not (isinstance(addr, int) and 0 <= addr < WORDS):
            raise MeasureError(f"vector {cycle}: address outside 0..{WORDS - 1}")
        if not (isinstance(data, int) and 0 <= data <= 0xFFFF):
            raise MeasureError(f"vector {cycle}: data outside 16 bits")
        lines.append(f"{int(rst_n)} {int(ce)} {int(we)} {addr} {data:04x}")
    if not lines:
        raise MeasureError("no vectors")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def execute(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} ran past {timeout} s") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr)[-3000:]
        raise MeasureError(f"{what} exited with status {result.returncode}:\n{tail}")
    return result


def project_root():
    """The project that a run starts in, else the one holding this package.

    signoff plants a fault in a copy of the project and starts each bench in
    the copy's root, while the package may still be imported from the
    original; the sources are taken from the copy so that the fault is seen.
    """
    here = Path.cwd()
    return here if (here / SOURCES[1]).is_file() else PACKAGE_ROOT


def compile_model(folder):
    """The runner, model and calibration RTL compiled into folder/ratcol_model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ratcol_model.vvp"
    partial = folder / f"ratcol_model.vvp.{os.getpid()}"
    sources = [str(project_root() / path) for path in SOURCES]
    execute([tool("iverilog"), "-g2012", "-s", "ratcol_model_run", "-o", str(partial), *sources],
            folder, COMPILE_TIMEOUT_S, "iverilog")
    os.replace(partial, image)
    return image


def parse_output(text):
    figures, reads = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := READ.match(line):
            edge, address, word, expected, access, split = match.groups()
            reads.append({"edge": int(edge), "addr": int(address),
                          "q": int(word, 16) if re.fullmatch(r"[0-9a-fA-F]{4}", word) else None,
                          "expected": None if expected == "----" else int(expected, 16),
                          "access_ns": float(access), "split_mv": float(split)})
        elif match := CODES.match(line):
            figures["codes"] = [int(code) for code in match.group(1).split()]
        elif match := FIGURE.match(line):
            name, value = match.groups()
            if name in figures:
                raise MeasureError(f"model printed {name} twice")
            figures[name] = float(value)
        else:
            raise MeasureError(f"unparsed model output line: {line!r}")

    wanted = ALWAYS + ["codes"]
    if figures.get("model_reads", 0) > 0:
        wanted += WITH_READS
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasureError(f"model output lacks {', '.join(missing)}")
    if len(reads) != figures["model_reads"]:
        raise MeasureError(f"model printed {len(reads)} reads of {figures['model_reads']:g}")
    return figures, reads


def run_model(folder, params, vectors, seed, power_from=None, image=None):
    """Compile (unless image is given) and run the model on vectors.

    params is a dictionary or a parameter file, vectors a list of cycles or a
    vector file. Returns the figures and the list of reads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed <= 0:
        raise MeasureError(f"seed must be a positive integer, not {seed!r}")

    if isinstance(params, dict):
        params_path = folder / "model_params.txt"
        write_params(params_path, params)
    else:
        params_path = Path(params).resolve()
    if isinstance(vectors, (str, Path)):
        vectors_path = Path(vectors).resolve()
    else:
        vectors_path = folder / "model_vectors.txt"
        write_vectors(vectors_path, vectors)

    image = Path(image) if image is not None else compile_model(folder)
    command = [tool("vvp"), "-n", str(image), f"+params={params_path}", f"+vectors={vectors_path}",
               f"+seed={seed}"]
    if power_from is not None:
        command.append(f"+power_from={int(power_from)}")
    result = execute(command, folder, RUN_TIMEOUT_S, "the model run")
    (folder / "model_run.log").write_text(result.stdout + result.stderr)

    figures, reads = parse_output(result.stdout)
    if power_from is not None and "model_avg_mw" not in figures:
        raise MeasureError("model output lacks model_avg_mw")
    return ModelRun(figures, reads)
