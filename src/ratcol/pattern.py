# ---------------------------------------------------------------------------
# pattern.py  read-back check of the pattern benches
# ---------------------------------------------------------------------------
import numpy as np

from ratcol import MeasureError
from ratcol.rawfile import Waves
from ratcol.stimulus import BITS

CLOCK_TOLERANCE_NS = 1.0
Q_SAMPLE_NS        = 0.2     # before the next rising edge
CODE_SAMPLE_NS     = 1.0     # after CAL_DONE
WEAK_SPLIT_MV      = 25.0
THRESHOLD_V        = 0.45    # pass gate on, precharge PMOS off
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


def overlap_spans(time, waves, vdd, start):
    """Spans after start in which a wordline is above THRESHOLD_V while PCH_B is below VDD - THRESHOLD_V.

    The thresholds are the devices', not mid-supply: a wordline at a quarter of
    the supply already opens its cells onto a precharge that still conducts.
    """
    wordlines = [waves[f"xmac.wl{row}"] for row in range(ROWS)]
    precharge = waves["xmac.pch_b"]
    released = vdd - THRESHOLD_V
    points = [time, crossings(time, precharge, released)]
    points += [crossings(time, wave, THRESHOLD_V) for wave in wordlines]
    points = np.unique(np.concatenate(points))
    points = points[points >= start]
    if points.size < 2:
        return []
    middle = (points[1:] + points[:-1]) / 2
    raised = np.zeros(middle.size, dtype=bool)
    for wave in wordlines:
        raised |= np.interp(middle, time, wave) > THRESHOLD_V
    active = raised & (np.interp(middle, time, precharge) < released)

    spans = []
    edges = np.diff(np.concatenate([[0], active.astype(int), [0]]))
    for begin, end in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]):
        spans.append((points[begin], points[end]))
    return spans


def release_margin(time, waves, vdd, rises, ends):
    """Smallest time from PCH_B passing VDD - THRESHOLD_V to a wordline passing THRESHOLD_V, both rising.

    Cycles whose wordlines stay down are left out. A precharge not released
    before the cycle ends counts as released at its end, so the margin of
    such a cycle is negative.
    """
    releases = crossings(time, waves["xmac.pch_b"], vdd - THRESHOLD_V, 1)
    wordlines = [crossings(time, waves[f"xmac.wl{row}"], THRESHOLD_V, 1) for row in range(ROWS)]
    margins = []
    for start, stop in zip(rises, ends):
        raised = [first_between(times, start, stop) for times in wordlines]
        raised = [at for at in raised if at is not None]
        if not raised:
            continue
        release = first_between(releases, start, stop)
        margins.append(min(raised) - (stop if release is None else release))
    if not margins:
        raise MeasureError("no wordline rises in any read or write")
    return round(float(min(margins)), 4)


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


def overlap_figures(time, waves, vdd, rises, ends):
    spans = overlap_spans(time, waves, vdd, rises[0])
    cycles = sum(any(min(end, stop) > max(begin, start) for begin, end in spans)
                 for start, stop in zip(rises, ends))
    longest = max((end - begin for begin, end in spans), default=0.0)
    return {"overlap_cycles": cycles, "overlap_ns": round(float(longest), 4)}


def calibration_window(time, waves, level):
    """The last reset release and the CAL_DONE rise after it."""
    # the last reset counts, so a recalibration run reports its second search
    release = crossings(time, waves["rst_n"], level, 1)
    if not release.size:
        raise MeasureError("RST_N never rises")
    release = release[-1]
    done = first_between(crossings(time, waves["cal_done"], level, 1), release, np.inf)
    if done is None:
        raise MeasureError("CAL_DONE never rises after reset release")
    return release, done


def calibration_figures(time, waves, level, q_crossings):
    release, done = calibration_window(time, waves, level)
    figures = {"cal_cycles": count_between(crossings(time, waves["clk"], level, 1), release, done),
               "cal_q_toggles": sum(count_between(times, release, done) for times in q_crossings)}
    for bit in range(BITS):
        figures[f"code{bit}"] = sum(
            (sample(time, waves[f"xmac.t{bit}_{k}"], done + CODE_SAMPLE_NS, f"t{bit}_{k}") > level) << k
            for k in range(TRIM_BITS))
    return figures


def record(raw, plan, vdd, nodes):
    """Time, waves, measured rising edges and cycle ends of a macro record."""
    time, waves = load(raw, nodes)
    check_span(time, plan)
    rises = clock_rises(time, waves["clk"], vdd / 2, plan)
    return time, waves, rises, np.append(rises[1:], time[-1])


def section_figures(time, waves, vdd, cycles, rises, ends, indices, q_crossings):
    """Error figures of the cycles in indices, one pattern of the run.

    An error is a word not read back equal, a read in which an amplifier did
    not fire, a read with a split under WEAK_SPLIT_MV at SAE, a Q toggle in a
    write cycle, or a cycle in which a wordline overlaps the precharge at
    device thresholds.
    """
    level = vdd / 2
    reads = [n for n in indices if cycles[n]["op"] == "read"]
    writes = [n for n in indices if cycles[n]["op"] == "write"]
    if not reads:
        raise MeasureError(f"pattern {cycles[indices[0]]['section'] if indices else '?'} holds no read")
    if reads[-1] == len(cycles) - 1:
        raise MeasureError("the record ends on a read, which then has no end")

    read = read_figures(time, waves, level, cycles, rises, ends, reads)
    toggles = sum(count_between(times, rises[n], ends[n]) for n in writes for times in q_crossings)
    overlap = overlap_figures(time, waves, vdd, rises[indices], ends[indices])

    figures = {name: read[name] for name in ("word_errors", "missed_reads", "weak_reads")}
    figures["write_q_toggles"] = toggles
    figures.update(overlap)
    figures["errors"] = sum(figures[name] for name in ("word_errors", "missed_reads", "weak_reads",
                                                       "write_q_toggles", "overlap_cycles"))
    figures["split_min_mv"] = read["split_min_mv"]
    figures["reads"] = len(reads)
    figures["writes"] = len(writes)
    return figures


def q_edges(time, waves, level):
    return [crossings(time, waves[f"q{bit}"], level) for bit in range(BITS)]
