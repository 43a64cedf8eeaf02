# ---------------------------------------------------------------------------
# access.py  read access from CLK to Q
# ---------------------------------------------------------------------------
import numpy as np

from ratcol import MeasureError
from ratcol.pattern import Q_SAMPLE_NS, column, crossings, first_between, sample
from ratcol.stimulus import BITS, MASK

EDGES = 2 * BITS


def timed_reads(cycles):
    """Reads in which every Q bit moves: the word is the inverse of the previous read's."""
    reads = [n for n, cycle in enumerate(cycles) if cycle["op"] == "read"]
    if any(cycles[n]["expect"] is None for n in reads):
        raise MeasureError("a read has no expected word")
    return [n for previous, n in zip(reads, reads[1:])
            if cycles[n]["expect"] ^ cycles[previous]["expect"] == MASK]


def access_figures(time, waves, level, cycles, rises):
    """Access, CLK to WLEN and WLEN to SAE, worst over the reads that move every Q bit.

    Every bit must be seen rising and falling (32 edges), each Q settled at
    the end of its cycle; otherwise the figure is refused.
    """
    reads = timed_reads(cycles)
    if not reads:
        raise MeasureError("no read moves every Q bit")
    if reads[-1] >= len(rises) - 1:
        raise MeasureError("the last timed read has no edge after it")

    # clock to wordline enable to sense enable
    wlen_rises = crossings(time, waves["xmac.wlen"], level, 1)
    sae_rises = crossings(time, waves["xmac.sae"], level, 1)
    clk_to_wlen, wlen_to_sae, sae_times = [], [], []
    for n in reads:
        start, stop = rises[n], rises[n + 1]
        wlen = first_between(wlen_rises, start, stop)
        if wlen is None:
            raise MeasureError(f"no WLEN rise in the read at edge {cycles[n]['index']}")
        sae = first_between(sae_rises, wlen, stop)
        if sae is None:
            raise MeasureError(f"no SAE rise after WLEN in the read at edge {cycles[n]['index']}")
        clk_to_wlen.append(wlen - start)
        wlen_to_sae.append(sae - wlen)
        sae_times.append(sae)

    # read path after SAE: its edge, each column's decision, then Q
    sae_lows = crossings(time, waves["xmac.sae"], 0.2 * level, 1)
    sae_highs = crossings(time, waves["xmac.sae"], 1.8 * level, 1)
    falls = {bit: np.sort(np.concatenate([crossings(time, waves[column(bit, "outp")], level, -1),
                                          crossings(time, waves[column(bit, "outn")], level, -1)]))
             for bit in range(BITS)}
    edges, decisions, outputs = [], [], []
    for n, sae in zip(reads, sae_times):
        start, stop = rises[n], rises[n + 1]
        low = first_between(sae_lows, start, stop)
        high = first_between(sae_highs, low, stop) if low is not None else None
        if low is None or high is None:
            raise MeasureError(f"SAE does not pass 10 and 90 % of the supply in the read at edge {cycles[n]['index']}")
        edges.append(high - low)
        for bit in range(BITS):
            # A column that never decides is a missed read, counted among the errors.
            decided = first_between(falls[bit], sae, stop)
            if decided is None:
                continue
            decisions.append(decided - sae)
            wave = waves[f"q{bit}"]
            rising = bool((cycles[n]["expect"] >> bit) & 1)
            times = crossings(time, wave, level, 1 if rising else -1)
            times = times[(times > start) & (times < stop)]
            if times.size:
                outputs.append(times[-1] - decided)
    if not decisions or not outputs:
        raise MeasureError("no amplifier decision and Q edge found in the timed reads")

    # Q edges
    found, missing, delays = set(), [], []
    for n in reads:
        cycle, start, stop = cycles[n], rises[n], rises[n + 1]
        for bit in range(BITS):
            wave = waves[f"q{bit}"]
            rising = bool((cycle["expect"] >> bit) & 1)
            times = crossings(time, wave, level, 1 if rising else -1)
            times = times[(times > start) & (times < stop)]
            settled = (sample(time, wave, stop - Q_SAMPLE_NS, f"q{bit}") > level) == rising
            if not times.size or not settled:
                missing.append(f"q{bit} {'rise' if rising else 'fall'} at edge {cycle['index']}")
                continue
            # The last crossing counts, so a bit that glitches is timed when it settles.
            found.add((bit, rising))
            delays.append(times[-1] - start)

    figures = {"edges_found": len(found), "timed_reads": len(reads)}
    if len(found) != EDGES or missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        error = MeasureError(f"{len(found)} of {EDGES} bit polarities found, missing {shown}")
        error.figures = figures
        raise error
    figures["access_ns"] = round(float(max(delays)), 4)
    figures["clk_to_wlen_ns"] = round(float(max(clk_to_wlen)), 4)
    figures["wlen_to_sae_ns"] = round(float(max(wlen_to_sae)), 4)
    figures["sae_edge_ns"] = round(float(max(edges)), 4)
    figures["sae_to_decision_ns"] = round(float(max(decisions)), 4)
    figures["decision_to_q_ns"] = round(float(max(outputs)), 4)
    return figures
