# ---------------------------------------------------------------------------
# synth.py  synthetic macro records in ngspice raw format
# ---------------------------------------------------------------------------
"""Records of an ideal macro, built from a bench plan, with planted faults.

Every waveform is piecewise linear and its breakpoints are part of the time
grid, so crossings and samples have exact answers. Times are in ns from the
rising CLK edge of the cycle unless they say otherwise.
"""

import numpy as np

from ratcol.stimulus import BITS, RAMP_NS, read_plan

ROWS        = 8
TRIM_BITS   = 5
WLEN_AT     = 0.6
WLEN_END    = 3.0
WL_AT       = 0.9
WL_END      = 3.2
PCH_OFF     = 0.3
PCH_ON      = 5.6
SAE_AT      = 1.5
SAE_END     = 4.5
OUT_DELAY   = 0.2
OUT_END     = 4.7
CAL_Q_AT    = 2.0
SPLIT_V     = 0.06
RESTORE     = 5.8


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------
def write_raw(path, time_ns, traces):
    """ngspice binary transient raw file: time and node voltages, all doubles."""
    names = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in traces]
    header = ["Title: synthetic ratcol record",
              "Command: ngspice-45 raw format, written by tests/synth.py",
              "Plotname: Transient Analysis",
              "Flags: real",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(time_ns)}",
              "Variables:"]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    header += [f"\t{n}\t{name}\t{kind}" for n, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    data = np.column_stack([np.asarray(time_ns) * 1e-9] + [np.asarray(trace) for trace in traces.values()])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data.astype("<f8").tobytes())


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
class Wave:
    def __init__(self, level):
        self.times, self.values = [0.0], [float(level)]

    @property
    def level(self):
        return self.values[-1]

    def to(self, time, value):
        if time <= self.times[-1]:
            raise ValueError(f"breakpoint at {time} ns is not after {self.times[-1]} ns")
        self.times.append(time)
        self.values.append(float(value))

    def step(self, time, value):
        self.to(time - RAMP_NS / 2, self.level)
        self.to(time + RAMP_NS / 2, value)


def record(waves, tstop, path):
    for wave in waves.values():
        if wave.times[-1] < tstop:
            wave.to(tstop, wave.level)
    grid = np.unique(np.concatenate([wave.times for wave in waves.values()]))
    grid = grid[grid <= tstop]
    traces = {name: np.interp(grid, wave.times, wave.values) for name, wave in waves.items()}
    write_raw(path, grid, traces)


# ---------------------------------------------------------------------------
# Ideal macro
# ---------------------------------------------------------------------------
def default_codes():
    return [(5 * bit + 3) % 32 for bit in range(BITS)]


def macro(plan, vdd=1.8, access=None, split=None, missed=(), stuck=(), write_toggles=(),
          overlap=None, release=None, wlen_at=None, sae_at=None, codes=None, cal_extra=0, cal_done=True,
          swap_clock=False, invert_q=False, no_sae=(), no_wlen=(), glitches=None, supply=None):
    """Waves of one record.

    access(edge, bit, rising) is the CLK to Q delay, split(edge, bit) the signed
    data-line split at SAE in volts, missed a set of (edge, bit) whose
    amplifier never fires, stuck a set of (edge, bit) whose Q does not move in
    a read, write_toggles a set of (edge, bit) whose Q flips in a write,
    overlap a map from edge to how long the wordline stays up after the
    precharge returns, release a map from edge to the time at which PCH_B
    rises, wlen_at and sae_at functions of the edge, glitches a
    map from (edge, bit) to the time at which a Q bit that fell back after its
    first edge settles, supply a list of (time, amperes) steps of the current
    drawn from VDD, saved as i(vdd) with the source's sign.
    """
    access = access or (lambda edge, bit, rising: 2.0 + 0.01 * bit)
    split = split or (lambda edge, bit: SPLIT_V)
    overlap = overlap or {}
    release = release or {}
    glitches = glitches or {}
    wlen_at = wlen_at or (lambda edge: WLEN_AT)
    sae_at = sae_at or (lambda edge: SAE_AT)
    codes = codes or default_codes()
    high, low = vdd, 0.0
    cycles = plan["cycles"]
    calibration = [cycle for cycle in cycles if cycle["op"] == "cal"]
    done_at = calibration[-1]["rise_ns"] + cal_extra * plan["period_ns"] + 5.5

    waves = {"clk": Wave(high if swap_clock else low), "rst_n": Wave(low), "cal_done": Wave(low),
             "xmac.sae": Wave(low), "xmac.pch_b": Wave(low), "xmac.wlen": Wave(low)}
    waves.update({f"q{bit}": Wave(low) for bit in range(BITS)})
    waves.update({f"xmac.wl{row}": Wave(low) for row in range(ROWS)})
    for bit in range(BITS):
        for node in ("outp", "outn", "dl", "dlb"):
            waves[f"xmac.xcol{bit}.xslice.{node}"] = Wave(high)
        for k in range(TRIM_BITS):
            waves[f"xmac.t{bit}_{k}"] = Wave(high if k == TRIM_BITS - 1 else low)
    column = {bit: {node: waves[f"xmac.xcol{bit}.xslice.{node}"] for node in ("outp", "outn", "dl", "dlb")}
              for bit in range(BITS)}
    q = {bit: waves[f"q{bit}"] for bit in range(BITS)}

    waves["rst_n"].step(plan["reset_release_ns"], high)
    for cycle in cycles:
        edge, rise, op = cycle["index"], cycle["rise_ns"], cycle["op"]
        half = rise + plan["period_ns"] / 2
        waves["clk"].step(rise, low if swap_clock else high)
        waves["clk"].step(half, high if swap_clock else low)
        if rise > done_at:
            waves["xmac.pch_b"].step(rise + release.get(edge, PCH_OFF), high)
            waves["xmac.pch_b"].step(rise + PCH_ON, low)

        # wordline and its enable
        if op in ("read", "write"):
            if edge not in no_wlen:
                waves["xmac.wlen"].step(rise + wlen_at(edge), high)
                waves["xmac.wlen"].step(rise + WLEN_END, low)
            wordline = waves[f"xmac.wl{cycle['addr'] >> 1}"]
            wordline.step(rise + WL_AT, high)
            wordline.step(rise + (PCH_ON + overlap[edge] if edge in overlap else WL_END), low)

        # sense enable, data lines, amplifier outputs
        sensing = op == "read" or (op == "cal" and rise < done_at)
        sae = rise + sae_at(edge)
        if sensing and edge not in no_sae:
            waves["xmac.sae"].step(sae, high)
            waves["xmac.sae"].step(rise + SAE_END, low)
        for bit in range(BITS):
            lines = column[bit]
            if op == "read":
                wanted = (cycle["expect"] >> bit) & 1
                signed = split(edge, bit)
                loser = lines["dlb" if (wanted == 1) == (signed >= 0) else "dl"]
                loser.to(rise + WL_AT, high)
                loser.to(sae, high - abs(signed))
                loser.to(sae + 0.3, high - abs(signed) - 0.2)
                loser.to(rise + RESTORE - 0.3, high - abs(signed) - 0.2)
                loser.to(rise + RESTORE, high)
            elif op == "write":
                loser = lines["dlb" if (cycle["data"] >> bit) & 1 else "dl"]
                loser.to(rise + 1.0, high)
                loser.to(rise + 1.4, low)
                loser.to(rise + RESTORE - 0.3, low)
                loser.to(rise + RESTORE, high)
            if not sensing:
                continue
            if op == "read":
                decision = (cycle["expect"] >> bit) & 1
            else:
                decision = (edge % 2) if bit == 0 else 0
            if (edge, bit) not in missed:
                output = lines["outn" if decision else "outp"]
                output.step(sae + OUT_DELAY, low)
                output.step(rise + OUT_END, high)

            # output latch
            if op == "cal" and q[bit].level != decision * high:
                q[bit].step(rise + CAL_Q_AT, decision * high)
            elif op == "read" and q[bit].level != decision * high and (edge, bit) not in stuck:
                q[bit].step(rise + access(edge, bit, bool(decision)), decision * high)
                if (edge, bit) in glitches:
                    q[bit].step(q[bit].times[-1] + 0.3, high - decision * high)
                    q[bit].step(rise + glitches[edge, bit], decision * high)
        if op == "write":
            for bit in range(BITS):
                if (edge, bit) in write_toggles:
                    q[bit].step(rise + CAL_Q_AT, high - q[bit].level)

    # trim code settles a cycle before CAL_DONE
    for bit in range(BITS):
        for k in range(TRIM_BITS):
            wave = waves[f"xmac.t{bit}_{k}"]
            value = high if (codes[bit] >> k) & 1 else low
            if wave.level != value:
                wave.step(done_at - plan["period_ns"], value)
    if cal_done:
        waves["cal_done"].step(done_at, high)

    if supply is not None:
        waves["i(vdd)"] = Wave(0.0)
        for time, amperes in supply:
            waves["i(vdd)"].step(time, -amperes)

    if invert_q:
        for bit in range(BITS):
            q[bit].values = [high - value for value in q[bit].values]
    return waves


def write_record(path, plan, vdd=1.8, drop=(), tstop=None, **faults):
    if not isinstance(plan, dict):
        plan = read_plan(plan)
    waves = macro(plan, vdd, **faults)
    for name in drop:
        del waves[name]
    record(waves, plan["tstop_ns"] if tstop is None else tstop, path)
    return path


# ---------------------------------------------------------------------------
# Damage
# ---------------------------------------------------------------------------
def truncate(path, fraction=0.6):
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * fraction)])


def garble_header(path):
    data = path.read_bytes()
    start = data.index(b"Variables:\n")
    path.write_bytes(data[:start] + b"Vari\xff\x00les:\n\t#\t?(\n" + data[start + 40:])


def garble_data(path, at=0.5):
    data = bytearray(path.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    offset = start + 8 * int((len(data) - start) // 8 * at)
    data[offset:offset + 64] = b"\xff" * 64
    path.write_bytes(bytes(data))
