# ---------------------------------------------------------------------------
# macro.py  whole-macro run and its figures
# ---------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ratcol import MeasureError
from ratcol.access import access_figures
from ratcol.blocks import FIGURE, SLICE_LOADS_FF, WIRE_FF
from ratcol.levels import FAILURE, ROOT, SPICEINIT, level_copies
from ratcol.model import corner_model, model_figures
from ratcol.offset import environment
from ratcol.pattern import (calibration_figures, column, crossings, first_between, overlap_figures,
                            pattern_nodes, q_edges, record, release_margin, section_figures)
from ratcol.stimulus import (BENCHES, BITS, CLOCK_OHMS, PERIOD_NS, RAMP_NS, build_plan, deck, number, plan_text,
                             read_plan)

LEVELS = ("slice", "column", "rowdec", "ratcol")
TOP = ROOT / "benches" / "macro.sp"
RAW = "macro.raw"
PATTERNS = ("checkerboard", "inverse", "walking")
PROGRESS_NS = 100.0
TOTALS = ("word_errors", "missed_reads", "weak_reads", "write_q_toggles", "overlap_cycles")

PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")
MISMATCH_BENCHES = ("mismatch", "mismatch_unguarded")
MODEL_BENCHES = ("macro",)

# Calibration timing: ctrl and timer alone, CAL high, SAE and PCH_B loaded
# as in the macro. The second edge is timed, after the latches have settled.
TIMING_EDGES_NS = (2.0, 12.0)
TIMING_STOP_NS  = 14.5
SLICES          = 16


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def mismatch_header(header, folder):
    """A copy of the corner's header with the kit's mismatch switched on, drawn from the header's seed.

    The mismatch runs take one fixed draw; signoff's sample loop takes two
    or more, and each macro run costs about half an hour.
    """
    text, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", Path(header).read_text(),
                          flags=re.MULTILINE)
    if count != 1 or not re.search(r"^\.option seed=\d+", text, re.MULTILINE):
        raise MeasureError(f"{header}: no single mismatch switch and seed to set")
    copy = folder / "header_mismatch.spice"
    copy.write_text(text)
    return copy


def write_deck(folder, plan, header, netlist):
    """The run's deck and sources in folder; levels that signoff already gives are not included again."""
    if plan["bench"] in MISMATCH_BENCHES:
        header = mismatch_header(header, folder)
    includes = [header, netlist] + level_copies(folder, netlist, LEVELS)
    (folder / "stimulus.sp").write_text(deck(plan))
    (folder / "plan.json").write_text(plan_text(plan))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    lines = [f"* macro  {plan['bench']} run at {plan['corner']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {folder / 'stimulus.sp'}", f".include {TOP}"]
    if "power_start_ns" in plan:
        lines.append(".save i(vdd)")
    # Steps may grow to 2 ns between events (1 ns gave the same figures at
    # tt); the step guard holds them short in calibration. XSPICE models cut
    # the truncation-error tolerance to 1 unless xtrtol says otherwise, and
    # the default 7 was kept: 10 moved access by 25 ps and the split by 11 mV.
    lines += [".tran 100p {tstop} 0 2n", ".control", "set xtrtol=7", "run", f"write {RAW}", "quit", ".endc",
              ".end"]
    path = folder / "macro.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Calibration timing
# ---------------------------------------------------------------------------
def timing_deck(header, netlist, vdd):
    """Deck of the calibration cycle's CLK-to-SAE delay at supply vdd (in V), printed as sense_ns."""
    volts = number(vdd)
    clock = ["0 0"]
    for edge in TIMING_EDGES_NS:
        for at, start, end in ((edge, "0", volts), (edge + PERIOD_NS / 2, volts, "0")):
            clock += [f"{number(at - RAMP_NS / 2)}n {start}", f"{number(at + RAMP_NS / 2)}n {end}"]
    zeros = " ".join(["0"] * BITS)
    outputs = " ".join(f"di{bit}" for bit in range(BITS)) + " " + " ".join(f"db{bit}" for bit in range(BITS))
    edge = TIMING_EDGES_NS[-1]
    lines = [f"* calibration sense enable at {volts} V", f".include {header}", f".include {netlist}",
             ".option klu bypass=1", "",
             f"Vdd vdd 0 {volts}",
             f"Vclk clk_src 0 PWL({' '.join(clock)})", f"Rclk clk_src clk {CLOCK_OHMS}",
             "Xbcal vdd 0 0 vdd vdd cal sky130_fd_sc_hd__buf_4",
             f"Xctrl clk 0 0 0 0 0 0 {zeros} cal wloff 0 wlen trig saen pch_b wren sel sel_b "
             f"a3t a3c a2t a2c a1t a1c lclk {outputs} vdd 0 ctrl",
             "Xtim trig saen sae wloff vdd 0 timer",
             f"Csae sae 0 {number(SLICES * SLICE_LOADS_FF['sae'] + WIRE_FF)}f",
             f"Cpch pch_b 0 {number(SLICES * SLICE_LOADS_FF['pch_b'] + WIRE_FF)}f",
             "", f".tran 5p {number(TIMING_STOP_NS)}n 0 20p", ".control", "set num_threads=1", "run",
             f"meas tran tclk when v(clk)={number(vdd / 2)} rise=1 td={number(edge - 1)}n",
             f"meas tran tsae when v(sae)={number(vdd / 2)} rise=1 td={number(edge - 1)}n",
             "let sense_ns = 1e9 * (tsae - tclk)", "print sense_ns", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_sense_ns(folder, header, netlist, vdd):
    """CLK to SAE of a calibration cycle at the header's corner and supply vdd, in ns."""
    folder.mkdir(parents=True, exist_ok=True)
    name = f"timing_{number(vdd).replace('.', 'v')}"
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(timing_deck(Path(header).resolve(), Path(netlist).resolve(), vdd))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    what = f"calibration timing at {number(vdd)} V"
    if result.returncode != 0:
        raise MeasureError(f"{what}: ngspice exited with status {result.returncode} (see {log})")
    failures = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasureError(f"{what}: ngspice reported: {failures[0].strip()}")
    found = [FIGURE.match(line.strip()) for line in result.stdout.splitlines()]
    values = [match.group(2) for match in found if match and match.group(1) == "sense_ns"]
    if len(values) != 1:
        raise MeasureError(f"{what}: no single sense_ns in the output (see {log})")
    try:
        sense = float(values[0])
    except ValueError:
        raise MeasureError(f"{what}: sense_ns is not a number: {values[0]}") from None
    if not 0 < sense < PERIOD_NS / 2:
        raise MeasureError(f"{what}: SAE {sense:.4g} ns after CLK lies outside the clock's high phase")
    return sense


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def phase(plan, time_ns):
    if time_ns < plan["reset_release_ns"]:
        return "reset"
    for cycle in plan["cycles"]:
        if cycle["rise_ns"] <= time_ns < cycle["rise_ns"] + PERIOD_NS:
            return cycle["section"] or ("calibration" if cycle["op"] == "cal" else "idle")
    return "tail"


def simulate(folder, deck_path, plan, say):
    """ngspice on the deck, its log kept, progress told by phase and simulated time."""
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    failures, told, told_phase, pending = [], -PROGRESS_NS, None, ""
    # an interrupted run must not leave its simulator behind
    try:
        for chunk in iter(lambda: process.stdout.read1(4096), b""):
            text = chunk.decode(errors="replace")
            log.write(text)
            pending += text
            *pieces, pending = re.split(r"[\r\n]", pending)
            for piece in pieces:
                if FAILURE.search(piece):
                    failures.append(piece.strip())
                match = PROGRESS.search(piece)
                if not match:
                    continue
                try:
                    time_ns = float(match.group(1)) * 1e9
                except ValueError:
                    continue
                now = phase(plan, time_ns)
                if now != told_phase or time_ns - told >= PROGRESS_NS:
                    say(f"{now:<13} {time_ns:8.1f} ns of {plan['tstop_ns']:.1f} ns")
                    told, told_phase = time_ns, now
        status = process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()
    if status != 0:
        raise MeasureError(f"ngspice exited with status {status} (see {folder / 'ngspice.log'})")
    if failures:
        raise MeasureError(f"ngspice reported: {failures[0]}")
    return folder / RAW


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def guard_figures(time, waves, level, plan, rises):
    """Margins of the step guard around every calibration cycle's sense enable and decisions.

    lead is the time from the window's start to SAE, tail the time from the
    last column's decision (OUTP or OUTN past mid-supply) to the window's end.
    An unguarded plan has no window and gives no margins.
    """
    if plan["guard_window_ns"] is None:
        raise MeasureError(f"plan {plan['bench']} has no step-guard window to check")
    if not plan["guard_window_ns"]:
        return {}
    start, stop = plan["guard_window_ns"]
    sae_rises = crossings(time, waves["xmac.sae"], level, 1)
    falls = [np.concatenate([crossings(time, waves[column(bit, "outp")], level, -1),
                             crossings(time, waves[column(bit, "outn")], level, -1)]) for bit in range(BITS)]
    leads, tails, undecided = [], [], 0
    for n, cycle in enumerate(plan["cycles"]):
        if cycle["op"] != "cal":
            continue
        rise = rises[n]
        sae = first_between(sae_rises, rise, rise + PERIOD_NS)
        if sae is None:
            raise MeasureError(f"no SAE rise in the calibration cycle at edge {cycle['index']}")
        decisions = [first_between(times, sae, rise + PERIOD_NS) for times in falls]
        undecided += sum(decision is None for decision in decisions)
        decided = [decision for decision in decisions if decision is not None]
        leads.append(sae - (rise + start))
        if decided:
            tails.append(rise + stop - max(decided))
    if not leads:
        raise MeasureError("the plan holds no calibration cycle")
    figures = {"guard_lead_ns": round(float(min(leads)), 4),
               "guard_tail_ns": round(float(min(tails)), 4) if tails else None,
               "cal_undecided": undecided}
    if figures["guard_tail_ns"] is None:
        raise MeasureError("no amplifier decided in any calibration cycle")
    return figures


def power_figures(time, waves, vdd, plan):
    start, stop = plan["power_start_ns"], plan["power_stop_ns"]
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the record does not cover the power window {start} to {stop} ns")
    grid = np.concatenate([[start], time[inside], [stop]])
    current = np.interp(grid, time, waves["i(vdd)"])
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    # The supply source's current is negative while it delivers power.
    return {"avg_mw": round(float(-1e3 * vdd * charge / (stop - start)), 4)}


def measure(raw, plan, vdd):
    level = vdd / 2
    power = "power_start_ns" in plan
    nodes = pattern_nodes() + ["xmac.wlen"] + (["i(vdd)"] if power else [])
    time, waves, rises, ends = record(raw, plan, vdd, nodes)
    cycles = plan["cycles"]
    q_crossings = q_edges(time, waves, level)

    figures, totals, splits = {}, dict.fromkeys(TOTALS, 0), []
    sections = [name for name in dict.fromkeys(cycle["section"] for cycle in cycles) if name]
    if not sections:
        raise MeasureError(f"plan {plan['bench']} holds no pattern")
    for name in sections:
        indices = [n for n, cycle in enumerate(cycles) if cycle["section"] == name]
        section = section_figures(time, waves, vdd, cycles, rises, ends, indices, q_crossings)
        figures[f"{name}_errors"] = section["errors"]
        for key in TOTALS:
            totals[key] += section[key]
        splits.append(section["split_min_mv"])
    figures.update(totals)
    figures["split_min_mv"] = min(splits)
    operations = [n for n, cycle in enumerate(cycles) if cycle["op"] in ("read", "write")]
    figures["overlap_ns"] = overlap_figures(time, waves, vdd, rises[operations], ends[operations])["overlap_ns"]
    figures["release_margin_ns"] = release_margin(time, waves, vdd, rises[operations], ends[operations])

    figures.update(access_figures(time, waves, level, cycles, rises))
    figures.update(calibration_figures(time, waves, level, q_crossings))
    figures.update(guard_figures(time, waves, level, plan, rises))
    if power:
        figures.update(power_figures(time, waves, vdd, plan))
    return figures


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def supply_volts(text):
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    return vdd


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def check_guard(figures):
    if "guard_lead_ns" not in figures:
        return
    if figures["guard_lead_ns"] < 0 or figures["guard_tail_ns"] < 0:
        error = MeasureError(f"calibration decisions fall outside the step guard (lead {figures['guard_lead_ns']} ns, "
                             f"tail {figures['guard_tail_ns']} ns)")
        error.figures = figures
        raise error


def agreement(figures, model):
    """The model's figures beside the transistors', and its access error."""
    out = {"model_access_ns": round(model["access_ns"], 4), "model_split_mv": round(model["split_mv"], 2),
           "model_read_errors": model["read_errors"], "model_cal_cycles": model["cal_cycles"]}
    if "avg_mw" in model:
        out["model_avg_mw"] = round(model["avg_mw"], 4)
    out["model_error_pct"] = round(100 * abs(model["access_ns"] - figures["access_ns"]) / figures["access_ns"], 2)
    return out


def run_bench(bench):
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    vdd = supply_volts(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    plan = build_plan(bench, corner, vdd)

    progress = open(folder / "progress.log", "w")

    def say(text):
        line = f"{bench} {corner}: {text}"
        print(line, file=sys.stderr, flush=True)
        progress.write(line + "\n")
        progress.flush()

    # step guard from this corner's own calibration timing
    timing = {}
    if BENCHES[bench].guarded:
        supplies = [vdd] + ([plan["supply_step"][2]] if plan["supply_step"] else [])
        say(f"timing the calibration sense enable at {', '.join(f'{supply:g} V' for supply in supplies)}")
        sense = [calibration_sense_ns(folder / "timing", header, netlist, supply) for supply in supplies]
        plan = build_plan(bench, corner, vdd, sense)
        timing = {"cal_sense_ns": round(min(sense), 4), "guard_start_ns": plan["guard_window_ns"][0],
                  "guard_stop_ns": plan["guard_window_ns"][1]}
        say(f"step guard {timing['guard_start_ns']} to {timing['guard_stop_ns']} ns after each calibration edge")

    model = None
    if bench in MODEL_BENCHES:
        say("model: block simulations, fit and model run")
        figures, params, run = corner_model(folder / "model", header, netlist, plan["corner"], vdd, bench)
        model = model_figures(params, run)
    say(f"{len(plan['cycles'])} cycles, {', '.join(dict.fromkeys(c['section'] for c in plan['cycles'] if c['section']))}")
    raw = simulate(folder, write_deck(folder, plan, header, netlist), plan, say)
    say("measuring")
    figures = measure(raw, plan, vdd)
    figures.update(timing)
    if model is not None:
        figures.update(agreement(figures, model))
    say("done")
    progress.close()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.macro",
                                     description="Simulate the whole macro at signoff's corner and print its figures, "
                                                 "or measure a record already made.")
    parser.add_argument("bench", nargs="?", default="macro", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="measure this raw file instead of simulating")
    parser.add_argument("--plan", help="the record's plan (with --raw)")
    parser.add_argument("--vdd", help="the record's supply in volts (with --raw)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.raw:
            if not arguments.plan or not arguments.vdd:
                raise MeasureError("--raw needs --plan and --vdd")
            figures = measure(arguments.raw, read_plan(arguments.plan), supply_volts(arguments.vdd))
        else:
            figures = run_bench(arguments.bench)
        check_guard(figures)
    except MeasureError as error:
        report(getattr(error, "figures", {}))
        print(f"macro: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
