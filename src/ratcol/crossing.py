# ---------------------------------------------------------------------------
# crossing.py  trim set at one supply and temperature end, read at the other
# ---------------------------------------------------------------------------
"""Offset of a trim that was set at one end of the operating range and is
read at the other.

Calibration runs once after reset. The trim step follows the finger and
input-pair currents, which move with supply and temperature, while the
offset it cancels comes mostly from threshold mismatch and stays in
millivolts. A code found at one end therefore leaves a residual at the
other that grows with the untrimmed offset.

Each mismatch sample is simulated at two ends of the operating range,
1.62 V and -40 C (low) and 1.98 V and 85 C (high), in two ngspice
processes that read the same deck and seed, so both hold the same mismatch
draw. The bench's header is the corner's, with only its temperature and
supply lines replaced. At each end the calibration search sets a code;
the offset is then read at that end (the figures of sa_offset) and, with
the same code, at the other end.

Figures:
  code_low, code_high          codes found at each end
  trimmed_low_mv, trimmed_high_mv
                               offset read where the code was found
  low_to_high_mv               offset at the high end with the low end's code
  high_to_low_mv               offset at the low end with the high end's code
  crossing_mv                  the larger of the last two
"""

import re

from ratcol import MeasureError
from ratcol.offset import bench_files, open_slice, report, run, sessions_closed

ENDS = {"low": (1.62, -40.0), "high": (1.98, 85.0)}
# The offset where each code was found serves as the other end's starting point.
CENTRE_RESOLUTION_MV = 0.5


def end_header(text, supply, temp):
    """The corner's header with its temperature and supply set to one end."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={supply:g}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"header has {temps} .temp lines and {supplies} .param vdd lines, not one each")
    return text


def open_end(name, folder, header_text, netlist):
    supply, temp = ENDS[name]
    header = folder / f"header_{name}.spice"
    header.write_text(end_header(header_text, supply, temp))
    return open_slice(folder, header, netlist, f"crossing_{name}", supply)


def measure(low, high):
    code_low = low.calibrate()
    code_high = high.calibrate()
    trimmed_low = low.offset_mv(code_low, resolution=CENTRE_RESOLUTION_MV)
    trimmed_high = high.offset_mv(code_high, resolution=CENTRE_RESOLUTION_MV)
    low_to_high = high.offset_mv(code_low, trimmed_high)
    high_to_low = low.offset_mv(code_high, trimmed_low)
    return {
        "code_low": code_low,
        "code_high": code_high,
        "trimmed_low_mv": abs(trimmed_low),
        "trimmed_high_mv": abs(trimmed_high),
        "low_to_high_mv": abs(low_to_high),
        "high_to_low_mv": abs(high_to_low),
        "crossing_mv": max(abs(low_to_high), abs(high_to_low)),
    }


def main():
    folder, header, netlist = bench_files()
    header_text = header.read_text()

    with sessions_closed() as sessions:
        low = open_end("low", folder, header_text, netlist)
        sessions.append(low.session)
        high = open_end("high", folder, header_text, netlist)
        sessions.append(high.session)
        figures = measure(low, high)
    report(figures)


if __name__ == "__main__":
    run(main, "sa_crossing")
