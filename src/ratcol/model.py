# ---------------------------------------------------------------------------
# model.py  model bench: block simulations, fit and model run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from ratcol import MeasureError
from ratcol.blocks import fit, simulate
from ratcol.model_run import run_model
from ratcol.offset import bench_files, environment
from ratcol.stimulus import FIRST_RISE_NS, PERIOD_NS, build_plan

SEED = 1

# Decision noise of the amplifier, rms: the transient estimate of the
# sa_offset bench at tt (seeded noise sources sized from .noise), worst of its
# 20 samples (2.04 mV), rounded up. The .noise estimate beside it holds the
# latch at a DC point where the reset devices still conduct and reads up to
# seventeen times as high.
NOISE_MV = 2.1

PRINTED = ["t_clk_ns", "t_dec_ns", "t_timer_ns", "i_cell_ua", "c_dl_ff", "t0_ns", "tau_ns", "t_out_ns"]


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def vectors(plan):
    """One line per rising edge of the plan, with RST_N low until its release."""
    cycles = []
    for n, cycle in enumerate(plan["cycles"]):
        if abs(cycle["rise_ns"] - (FIRST_RISE_NS + n * PERIOD_NS)) > 1e-6:
            raise MeasureError(f"plan edge {n} lies at {cycle['rise_ns']} ns, off the model's clock")
        rst_n = int(cycle["rise_ns"] > plan["reset_release_ns"])
        cycles.append((rst_n, cycle["ce"], cycle["we"], cycle["addr"], cycle["data"]))
    return cycles


def power_edge(plan):
    if "power_start_ns" not in plan:
        return None
    return round((plan["power_start_ns"] - FIRST_RISE_NS) / PERIOD_NS)


# ---------------------------------------------------------------------------
# Model at one corner
# ---------------------------------------------------------------------------
def corner_model(folder, header, netlist, corner, vdd, bench="macro"):
    """Block figures, fitted parameters and the model's run on the bench's stimulus."""
    figures = simulate(Path(folder) / "blocks", header, netlist)
    params = fit(figures, vdd)
    params["noise_mv"] = NOISE_MV
    plan = build_plan(bench, corner)
    run = run_model(Path(folder) / "model", params, vectors(plan), SEED, power_from=power_edge(plan))
    return figures, params, run


def model_figures(params, run):
    out = {name: params[name] for name in PRINTED}
    out["step_mv"] = params["step_mv_0"]
    out["trim_range_mv"] = 15 * params["step_mv_0"]
    out["access_ns"] = run.figures["model_access_ns"]
    out["split_mv"] = run.figures["model_split_mv"]
    out["read_errors"] = int(run.figures["model_read_errors"])
    out["cal_cycles"] = int(run.figures["model_cal_cycles"])
    if "model_avg_mw" in run.figures:
        out["avg_mw"] = run.figures["model_avg_mw"]
    return out


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:d}" if isinstance(number, int) else f"{name} = {number:.5g}")


def main():
    try:
        folder, header, netlist = bench_files()
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        figures, params, run = corner_model(folder, header, netlist, corner, vdd)
    except (MeasureError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    report(model_figures(params, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
