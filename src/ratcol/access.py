# ---------------------------------------------------------------------------
# access.py  read access from CLK to Q
# ---------------------------------------------------------------------------
import argparse
import sys

from ratcol import MeasureError
from ratcol.pattern import (Q_SAMPLE_NS, check_span, clock_rises, common_arguments, crossings,
                            first_between, load, report, resolve, sample)
from ratcol.stimulus import BITS, MASK

# Read 1 leaves Q from its unknown state, so only the later reads move every bit.
TIMED_READS = (2, 3, 4)
EDGES       = 2 * BITS


def measure(raw, plan, vdd):
    level = vdd / 2
    nodes = ["clk", "xmac.wlen", "xmac.sae"] + [f"q{bit}" for bit in range(BITS)]
    time, waves = load(raw, nodes)
    check_span(time, plan)
    cycles = plan["cycles"]
    rises = clock_rises(time, waves["clk"], level, plan)
    reads = [n for n, cycle in enumerate(cycles) if cycle["op"] == "read"]
    if len(reads) < max(TIMED_READS) or reads[-1] == len(cycles) - 1:
        raise MeasureError(f"plan {plan['bench']} needs {max(TIMED_READS)} reads and an edge after the last")
    if any(cycles[n]["expect"] is None for n in reads):
        raise MeasureError(f"plan {plan['bench']} has a read without an expected word")

    # clock to wordline enable to sense enable
    wlen_rises = crossings(time, waves["xmac.wlen"], level, 1)
    sae_rises = crossings(time, waves["xmac.sae"], level, 1)
    clk_to_wlen, wlen_to_sae = [], []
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

    # Q edges
    found, missing, delays = set(), [], []
    for number in TIMED_READS:
        n, previous = reads[number - 1], reads[number - 2]
        cycle, start, stop = cycles[n], rises[n], rises[n + 1]
        if cycle["expect"] ^ cycles[previous]["expect"] != MASK:
            raise MeasureError(f"read {number} of plan {plan['bench']} does not move every Q bit")
        for bit in range(BITS):
            wave = waves[f"q{bit}"]
            rising = bool((cycle["expect"] >> bit) & 1)
            times = crossings(time, wave, level, 1 if rising else -1)
            times = times[(times > start) & (times < stop)]
            settled = (sample(time, wave, stop - Q_SAMPLE_NS, f"q{bit}") > level) == rising
            if not times.size or not settled:
                missing.append(f"q{bit} {'rise' if rising else 'fall'} in read {number}")
                continue
            # The last crossing counts, so a bit that glitches is timed when it settles.
            found.add((bit, rising))
            delays.append(times[-1] - start)

    figures = {"edges_found": len(found)}
    if len(found) != EDGES or missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        error = MeasureError(f"{len(found)} of {EDGES} bit polarities found, missing {shown}")
        error.figures = figures
        raise error
    figures["access_ns"] = round(float(max(delays)), 4)
    figures["clk_to_wlen_ns"] = round(float(max(clk_to_wlen)), 4)
    figures["wlen_to_sae_ns"] = round(float(max(wlen_to_sae)), 4)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.access",
                                     description="Read access of the access bench.")
    common_arguments(parser, "access.raw")
    arguments = parser.parse_args(argv)
    try:
        raw, plan, vdd = resolve(arguments, "access.raw", "access.json")
        figures = measure(raw, plan, vdd)
    except MeasureError as error:
        report(getattr(error, "figures", {}))
        print(f"access: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
