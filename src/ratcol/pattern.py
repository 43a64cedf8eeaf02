# ---------------------------------------------------------------------------
# pattern.py  read-back check of the pattern benches
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from ratcol import MeasureError
from ratcol.rawfile import Waves
from ratcol.stimulus import BITS, read_plan

CLOCK_TOLERANCE_NS = 1.0
Q_SAMPLE_NS        = 0.2     # before the next rising edge
CODE_SAMPLE_NS     = 1.0     # after CAL_DONE
WEAK_SPLIT_MV      = 25.0
ROWS               = 8
TRIM_BITS          = 5


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def crossings(time, wave, level, direction=0):
    """Interpolated times at which wave crosses level, rising (1), falling (-1) or either (0)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_between(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if inside.size else None


def count_between(times, start, stop):
    return int(np.count_nonzero((times > start) & (times < stop)))


def sample(time, wave, at, what):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{what} asked at {at:.3f} ns, outside the record ({time[0]:.3f} to {time[-1]:.3f} ns)")
    return float(np.interp(at, time, wave))


def load(path, nodes):
    waves = Waves(path)
    missing = [node for node in nodes if node not in waves]
    if missing:
        raise MeasureError(f"{path}: nodes not saved: {', '.join(missing)}")
    time = waves.time * 1e9
    return time, {node: waves[node] for node in nodes}


def clock_rises(time, clock, level, plan):
    """Measured CLK rise of every plan cycle, matched to its nominal time."""
    rises = crossings(time, clock, level, 1)
    matched = []
    for cycle in plan["cycles"]:
        nearest = rises[np.argmin(np.abs(rises - cycle["rise_ns"]))] if rises.size else None
        if nearest is None or abs(nearest - cycle["rise_ns"]) > CLOCK_TOLERANCE_NS:
            raise MeasureError(f"no CLK rise within {CLOCK_TOLERANCE_NS} ns of {cycle['rise_ns']} ns "
                               f"(edge {cycle['index']})")
        matched.append(nearest)
    return np.array(matched)


def check_span(time, plan):
    if time[-1] < plan["tstop_ns"] * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1]:.3f} ns, the plan runs to {plan['tstop_ns']} ns")


def common_arguments(parser, raw_name):
    parser.add_argument("--raw", help=f"raw file (default $SIGNOFF_DIR/{raw_name})")
    parser.add_argument("--plan", help="plan written by ratcol.stimulus")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")


def resolve(arguments, raw_name, plan_name):
    raw = arguments.raw
    if raw is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("no --raw and no SIGNOFF_DIR")
        raw = os.path.join(os.environ["SIGNOFF_DIR"], raw_name)
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("no --vdd and no SIGNOFF_VDD")
    try:
        vdd = float(vdd)
    except ValueError:
        raise MeasureError(f"supply {vdd!r} is not a number") from None
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    plan = read_plan(arguments.plan or os.path.join("benches", "stim", plan_name))
    return raw, plan, vdd


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


# ---------------------------------------------------------------------------
# Pattern figures
# ---------------------------------------------------------------------------
def column(bit, node):
    return f"xmac.xcol{bit}.xslice.{node}"


def pattern_nodes():
    nodes = ["clk", "rst_n", "cal_done", "xmac.sae", "xmac.pch_b"]
    nodes += [f"q{bit}" for bit in range(BITS)]
    nodes += [f"xmac.wl{row}" for row in range(ROWS)]
    for bit in range(BITS):
        nodes += [column(bit, node) for node in ("outp", "outn", "dl", "dlb")]
        nodes += [f"xmac.t{bit}_{k}" for k in range(TRIM_BITS)]
    return nodes


def overlap_spans(time, waves, level, start):
    """Spans after start in which a wordline is up while the precharge is on."""
    wordlines = [waves[f"xmac.wl{row}"] for row in range(ROWS)]
    precharge = waves["xmac.pch_b"]
    points = [time, crossings(time, precharge, level)]
    points += [crossings(time, wave, level) for wave in wordlines]
    points = np.unique(np.concatenate(points))
    points = points[points >= start]
    if points.size < 2:
        return []
    middle = (points[1:] + points[:-1]) / 2
    raised = np.zeros(middle.size, dtype=bool)
    for wave in wordlines:
        raised |= np.interp(middle, time, wave) > level
    active = raised & (np.interp(middle, time, precharge) < level)

    spans = []
    edges = np.diff(np.concatenate([[0], active.astype(int), [0]]))
    for begin, end in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]):
        spans.append((points[begin], points[end]))
    return spans


def read_figures(time, waves, level, cycles, rises, ends, reads):
    word_errors = missed_reads = weak_reads = 0
    splits = []
    sae_rises = crossings(time, waves["xmac.sae"], level, 1)
    falls = {bit: np.concatenate([crossings(time, waves[column(bit, "outp")], level, -1),
                                  crossings(time, waves[column(bit, "outn")], level, -1)])
             for bit in range(BITS)}
    for n in reads:
        cycle, start, stop = cycles[n], rises[n], ends[n]
        if cycle["expect"] is None:
            raise MeasureError(f"read at edge {cycle['index']} has no expected word")

        # word on Q
        word = 0
        for bit in range(BITS):
            if sample(time, waves[f"q{bit}"], stop - Q_SAMPLE_NS, f"q{bit}") > level:
                word |= 1 << bit
        word_errors += word != cycle["expect"]

        # every amplifier fired
        missed_reads += any(count_between(falls[bit], start, stop) == 0 for bit in range(BITS))

        # data-line split at SAE
        sae = first_between(sae_rises, start, stop)
        if sae is None:
            raise MeasureError(f"no SAE rise in the read at edge {cycle['index']}")
        split = []
        for bit in range(BITS):
            difference = (sample(time, waves[column(bit, "dl")], sae, column(bit, "dl"))
                          - sample(time, waves[column(bit, "dlb")], sae, column(bit, "dlb")))
            split.append(1e3 * (difference if (cycle["expect"] >> bit) & 1 else -difference))
        weak_reads += min(split) < WEAK_SPLIT_MV
        splits += split
    return {"word_errors": word_errors, "missed_reads": missed_reads, "weak_reads": weak_reads,
            "split_min_mv": round(float(min(splits)), 3)}


def overlap_figures(time, waves, level, rises, ends):
    spans = overlap_spans(time, waves, level, rises[0])
    cycles = sum(any(min(end, stop) > max(begin, start) for begin, end in spans)
                 for start, stop in zip(rises, ends))
    longest = max((end - begin for begin, end in spans), default=0.0)
    return {"overlap_cycles": cycles, "overlap_ns": round(float(longest), 4)}


def calibration_figures(time, waves, level, q_crossings):
    release = crossings(time, waves["rst_n"], level, 1)
    if not release.size:
        raise MeasureError("RST_N never rises")
    release = release[0]
    done = first_between(crossings(time, waves["cal_done"], level, 1), release, np.inf)
    if done is None:
        raise MeasureError("CAL_DONE never rises after reset release")
    figures = {"cal_cycles": count_between(crossings(time, waves["clk"], level, 1), release, done),
               "cal_q_toggles": sum(count_between(times, release, done) for times in q_crossings)}
    for bit in range(BITS):
        figures[f"code{bit}"] = sum(
            (sample(time, waves[f"xmac.t{bit}_{k}"], done + CODE_SAMPLE_NS, f"t{bit}_{k}") > level) << k
            for k in range(TRIM_BITS))
    return figures


def measure(raw, plan, vdd):
    level = vdd / 2
    time, waves = load(raw, pattern_nodes())
    check_span(time, plan)
    cycles = plan["cycles"]
    rises = clock_rises(time, waves["clk"], level, plan)
    ends = np.append(rises[1:], time[-1])
    reads = [n for n, cycle in enumerate(cycles) if cycle["op"] == "read"]
    writes = [n for n, cycle in enumerate(cycles) if cycle["op"] == "write"]
    if not reads:
        raise MeasureError(f"plan {plan['bench']} holds no read")
    if reads[-1] == len(cycles) - 1:
        raise MeasureError(f"plan {plan['bench']} ends on a read, which then has no end")
    q_crossings = [crossings(time, waves[f"q{bit}"], level) for bit in range(BITS)]

    read = read_figures(time, waves, level, cycles, rises, ends, reads)
    toggles = sum(count_between(times, rises[n], ends[n]) for n in writes for times in q_crossings)
    overlap = overlap_figures(time, waves, level, rises, ends)
    calibration = calibration_figures(time, waves, level, q_crossings)

    figures = {name: read[name] for name in ("word_errors", "missed_reads", "weak_reads")}
    figures["write_q_toggles"] = toggles
    figures.update(overlap)
    figures["errors"] = sum(figures[name] for name in ("word_errors", "missed_reads", "weak_reads",
                                                       "write_q_toggles", "overlap_cycles"))
    figures["split_min_mv"] = read["split_min_mv"]
    figures.update(calibration)
    figures["reads"] = len(reads)
    figures["writes"] = len(writes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.pattern",
                                     description="Read-back figures of a pattern bench.")
    parser.add_argument("bench")
    common_arguments(parser, "pattern.raw")
    arguments = parser.parse_args(argv)
    try:
        raw, plan, vdd = resolve(arguments, "pattern.raw", f"{arguments.bench}.json")
        if plan["bench"] != arguments.bench:
            raise MeasureError(f"plan is for {plan['bench']}, not {arguments.bench}")
        figures = measure(raw, plan, vdd)
    except MeasureError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
