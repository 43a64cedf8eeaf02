# ---------------------------------------------------------------------------
# drift.py  trimmed offset against supply and temperature moves
# ---------------------------------------------------------------------------
"""Offset of a trim set at 1.8 V and 27 C, read across the operating range.

One mismatch sample is calibrated at the typical point and its code is then
read, with the same mismatch draw, at every point of a grid of supply and
temperature. Each point is one ngspice process on the corner's header with
its supply and temperature lines replaced, as in ratcol.crossing.

Figures, per sample:
  code                     code found at 1.8 V and 27 C
  offset_<v>_<t>_mv        offset at that code, read at supply v and temperature t
  drift_max_mv             the largest of them
"""

from contextlib import contextmanager

from ratcol.crossing import end_header
from ratcol.offset import Bench, bench_files, open_session, report, run, sessions_closed

TRIM_POINT = (1.8, 27.0)
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
TEMPERATURES = (-40.0, 27.0, 85.0)


def point_name(supply, temp):
    return f"{supply * 100:.0f}v_{'m' if temp < 0 else ''}{abs(temp):.0f}c"


def open_point(folder, header_text, netlist, supply, temp):
    name = point_name(supply, temp)
    header = folder / f"header_{name}.spice"
    header.write_text(end_header(header_text, supply, temp))
    return Bench(open_session(folder, header, netlist, f"drift_{name}"), supply)


def measure(trim, point):
    """trim is the bench at the trim point; point(supply, temp) opens a bench there and closes it."""
    code = trim.calibrate()
    centre = trim.offset_mv(code)
    figures = {"code": code}
    offsets = []
    for supply in SUPPLIES:
        for temp in TEMPERATURES:
            if (supply, temp) == TRIM_POINT:
                offset = centre
            else:
                with point(supply, temp) as bench:
                    offset = bench.offset_mv(code, centre)
            figures[f"offset_{point_name(supply, temp)}_mv"] = offset
            offsets.append(abs(offset))
    figures["drift_max_mv"] = max(offsets)
    return figures


def main():
    folder, header, netlist = bench_files()
    header_text = header.read_text()

    # one process at a time beside the trim point's, to keep memory low
    @contextmanager
    def point(supply, temp):
        with sessions_closed() as sessions:
            bench = open_point(folder, header_text, netlist, supply, temp)
            sessions.append(bench.session)
            yield bench

    with sessions_closed() as sessions:
        trim = open_point(folder, header_text, netlist, *TRIM_POINT)
        sessions.append(trim.session)
        figures = measure(trim, point)
    report(figures)


if __name__ == "__main__":
    run(main, "sa_drift")
