# ---------------------------------------------------------------------------
# logic.py  logic bench and reset test of the model in Icarus
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

from ratcol import MeasureError
from ratcol.model_run import execute, project_root, tool, write_params

SEED = 1
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 300
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)

# ---------------------------------------------------------------------------
# Model parameters of the bench
# ---------------------------------------------------------------------------
# Figures near the first cut at tt. Columns 3 and 12 lie beyond either end
# of the trim range, column 9 sits on a decision boundary where noise picks
# the code, and the rest are spread over the range.
OFFSETS_MV = [-12.4, 7.9, 30.2, -71.0, 0.6, -3.3, 18.8, -25.7,
              44.1, 7.0, -48.6, 2.2, 66.5, -0.9, 13.6, -36.2]
STEPS_MV = [3.5, 3.4, 3.6, 3.5, 3.3, 3.7, 3.5, 3.4,
            3.6, 3.5, 3.5, 3.4, 3.6, 3.5, 3.3, 3.5]

LOGIC_PARAMS = {
    "vdd_v": 1.8, "t_clk_ns": 0.6, "t_dec_ns": 0.45, "t_timer_ns": 0.9, "i_cell_ua": 30.0,
    "c_dl_ff": 100.0, "t0_ns": 0.08, "tau_ns": 0.05, "t_out_ns": 0.35, "noise_mv": 0.2,
    **{f"offset_mv_{k}": offset for k, offset in enumerate(OFFSETS_MV)},
    **{f"step_mv_{k}": step for k, step in enumerate(STEPS_MV)},
    "e_read_pj": 8.5, "e_write_pj": 7.5, "e_idle_pj": 3.2, "e_cal_pj": 5.0,
}

BENCHES = {
    "logic_tb": {"file": "model/logic_tb.sv", "figures": ["failures", "cal_cycles"]},
    "reset_tb": {"file": "model/reset_tb.sv", "figures": ["unknown_outputs"]},
}
COMMON = ["rtl/ratcol_cal.sv", "model/ratcol_model.sv"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_bench(folder, top, params_path):
    bench = BENCHES[top]
    image = folder / f"{top}.vvp"
    sources = [str(project_root() / path) for path in COMMON + [bench["file"]]]
    execute([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *sources], folder,
            COMPILE_TIMEOUT_S, f"iverilog of {top}")
    result = execute([tool("vvp"), "-n", str(image), f"+params={params_path}", f"+seed={SEED}"], folder,
                     RUN_TIMEOUT_S, top)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        if name in figures:
            raise MeasureError(f"{top} printed {name} twice")
        figures[name] = int(value)
    missing = [name for name in bench["figures"] if name not in figures]
    if missing:
        raise MeasureError(f"{top} printed no {', '.join(missing)}")
    return {name: figures[name] for name in bench["figures"]}


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "logic_params.txt"
    write_params(params_path, LOGIC_PARAMS)
    figures = {}
    for top in BENCHES:
        figures.update(run_bench(folder, top, params_path))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.logic",
                                     description="Logic bench and reset test of the model and calibration RTL.")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or project_root() / "build" / "logic").resolve()
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "cal_cycles", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
