# ---------------------------------------------------------------------------
# latchnoise.py  latch noise from decisions under seeded transient noise
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from ratcol import MeasureError
from ratcol.offset import (BITS, LAST_CODE, Bench, amplifier_deck, bench_files, check_errors, number,
                           open_session, report, run, sessions_closed, value, Session)

BOLTZMANN = 1.380649e-23
GAMMA = 1.0
SOURCE_STEP = 20e-12
# Clock periods tried in turn: the latch's reset clears the last decision in
# 5 ns at tt but not at ss_cold, where the longer period is taken.
PERIODS = (5e-9, 10e-9, 20e-9)
SAE_HIGH = 1.0e-9
FIRST_EDGE = 1e-9
EDGE = 100e-12
# The state left at the latch's inner nodes before SAE, between cycles with
# the same split. At 0.1 mV three of 20 samples at tt stopped at 0.101 to
# 0.103 mV; that is under a fifth of the noise being measured there.
MEMORY_LIMIT_MV = 0.3
DECIDED = 0.3
SIZING_RISE = 1e-9
ON_FRACTION = 0.1
PROBE_OFFSETS_MV = (-1.5, -0.5, -0.15, 0.15, 0.5, 1.5)
FIT_OFFSETS = (-1.5, -0.75, 0.0, 0.75, 1.5)
PROBE_REPEATS = 3
PROBE_WIDEN = 4.0
FIT_REPEATS = 5
MONOTONE_SIGMAS = 3.0

# Devices whose channel noise is injected, by side. The input pair takes a
# gate-voltage source, the others a drain-current source between the nodes
# given.
INPUT = {"a": "xsa.xm_ina", "b": "xsa.xm_inb"}
DRAIN_SOURCES = {
    "trim_a":  (["xsa.xm_ta0", "xsa.xm_ta1", "xsa.xm_ta2", "xsa.xm_ta3", "xsa.xm_ta4"], "xsa.xa", "xsa.tail"),
    "trim_b":  (["xsa.xm_tb0", "xsa.xm_tb1", "xsa.xm_tb2", "xsa.xm_tb3", "xsa.xm_tb4", "xsa.xm_cal"],
                "xsa.xb", "xsa.tail"),
    "latch_na": (["xsa.xm_lna"], "outn", "xsa.xa"),
    "latch_nb": (["xsa.xm_lnb"], "outp", "xsa.xb"),
    "latch_pa": (["xsa.xm_lpa"], "vdd", "outn"),
    "latch_pb": (["xsa.xm_lpb"], "vdd", "outp"),
}
PFETS = {"xsa.xm_lpa", "xsa.xm_lpb"}


# ---------------------------------------------------------------------------
# S-curve fit
# ---------------------------------------------------------------------------

@dataclass
class SCurve:
    sigma_mv: float
    centre_mv: float
    sigma_error_mv: float
    decisions: int


def tally(levels_mv, decisions):
    """Levels, ones and counts from one level and one decision per cycle."""
    if len(levels_mv) != len(decisions):
        raise MeasureError(f"{len(levels_mv)} levels against {len(decisions)} decisions")
    table = {}
    for level, answer in zip(levels_mv, decisions):
        if answer not in (0, 1):
            raise MeasureError(f"decision {answer!r} is not 0 or 1")
        ones, count = table.get(level, (0, 0))
        table[level] = (ones + answer, count + 1)
    levels = np.array(sorted(table))
    ones = np.array([table[level][0] for level in levels])
    counts = np.array([table[level][1] for level in levels])
    return levels, ones, counts


def check_spread(levels, ones, counts):
    fractions = ones / counts
    if ones.sum() == 0:
        raise MeasureError(f"all {counts.sum()} decisions are 0 from {levels[0]:+.3f} to {levels[-1]:+.3f} mV")
    if ones.sum() == counts.sum():
        raise MeasureError(f"all {counts.sum()} decisions are 1 from {levels[0]:+.3f} to {levels[-1]:+.3f} mV")
    mixed = (ones > 0) & (ones < counts)
    if not mixed.any() and np.all(np.diff(fractions) >= 0):
        raise MeasureError("decisions switch from all 0 to all 1 between two levels: "
                           "the spread is below the level spacing")
    for i in range(len(levels) - 1):
        pooled = (ones[i] + ones[i + 1]) / (counts[i] + counts[i + 1])
        error = math.sqrt(max(pooled * (1 - pooled), 0.25 / counts[i]) * (1 / counts[i] + 1 / counts[i + 1]))
        drop = fractions[i] - fractions[i + 1]
        if drop > MONOTONE_SIGMAS * error:
            raise MeasureError(f"fraction of ones falls from {fractions[i]:.2f} at {levels[i]:+.3f} mV "
                               f"to {fractions[i + 1]:.2f} at {levels[i + 1]:+.3f} mV, beyond the noise")


def fit_scurve(levels_mv, decisions):
    """Gaussian S-curve P(1) = Phi((level - centre)/sigma), by maximum likelihood."""
    levels, ones, counts = tally(levels_mv, decisions)
    check_spread(levels, ones, counts)

    def cost(parameters):
        centre, log_sigma = parameters
        z = (levels - centre) / math.exp(log_sigma)
        return -(ones * norm.logcdf(z) + (counts - ones) * norm.logsf(z)).sum()

    span = max(levels[-1] - levels[0], 1e-6)
    fractions = ones / counts
    start_centre = float(np.interp(0.5, fractions, levels)) if np.all(np.diff(fractions) >= 0) \
        else float(np.average(levels, weights=counts))
    best = None
    for scale in (0.05, 0.2, 0.8):
        result = minimize(cost, [start_centre, math.log(scale * span)], method="Nelder-Mead",
                          options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
        if best is None or result.fun < best.fun:
            best = result
    centre, sigma = float(best.x[0]), math.exp(best.x[1])
    if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(centre)):
        raise MeasureError(f"S-curve fit gave sigma {sigma} and centre {centre}")
    if sigma > 10 * span:
        raise MeasureError(f"S-curve fit gave sigma {sigma:.3g} mV, far wider than the levels ({span:.3g} mV)")

    # standard error of sigma from the Fisher information
    z = (levels - centre) / sigma
    p = np.clip(norm.cdf(z), 1e-12, 1 - 1e-12)
    weight = counts * norm.pdf(z) ** 2 / (p * (1 - p)) / sigma ** 2
    information = np.array([[weight.sum(), (weight * z).sum()], [(weight * z).sum(), (weight * z * z).sum()]])
    try:
        covariance = np.linalg.inv(information)
        sigma_error = math.sqrt(max(covariance[1, 1], 0.0))
    except np.linalg.LinAlgError:
        sigma_error = math.inf
    return SCurve(sigma, centre, sigma_error, int(counts.sum()))


# ---------------------------------------------------------------------------
# Source sizing
# ---------------------------------------------------------------------------

def model_path(device):
    kind = "pfet" if device in PFETS else "nfet"
    return f"@m.{device}.msky130_fd_pr__{kind}_01v8[gm]"


def devices():
    listed = list(INPUT.values())
    for names, _, _ in DRAIN_SOURCES.values():
        listed += names
    return listed


@dataclass
class Conduction:
    """Mean gm of a device from its turn-on to the decision, and its turn-on after SAE rises."""
    gm: float
    start: float


def measure_gm(bench, code, split_mv):
    """Conduction of each noisy device in one noiseless decision at the trip point.

    A device counts as on from where its gm first reaches ON_FRACTION of its
    peak before the output split reaches 20 mV. Returns the conduction by
    device and the time from the SAE edge to that split.
    """
    names = devices()
    text = bench.session.run([
        f"alterparam code = {code}",
        f"alterparam split = {split_mv * 1e-3:.6e}",
        "alterparam cal = 0",
        "alterparam hold = 0",
        "reset",
        "save v(outp) v(outn) " + " ".join(model_path(name) for name in names),
        "tran 10p 2.5n",
        "let spread = abs(v(outp) - v(outn))",
        "meas tran decided when spread=0.02 rise=1",
        *[f"let g_{index} = {model_path(name)}" for index, name in enumerate(names)],
        *[f"meas tran peak_{index} max g_{index} from={SIZING_RISE:.4e} to=$&decided"
          for index in range(len(names))],
        "print decided " + " ".join(f"peak_{index}" for index in range(len(names))),
    ])
    check_errors(text)
    decided = value(text, "decided")
    if not decided > SIZING_RISE:
        raise MeasureError(f"output split reached 20 mV at {decided:.3e} s, before SAE rose")
    peaks = [value(text, f"peak_{index}") for index in range(len(names))]
    floor = ON_FRACTION * max(peaks)
    conducting = [index for index, peak in enumerate(peaks) if peak > floor]

    commands = []
    for index in conducting:
        commands += [f"let level_{index} = {ON_FRACTION} * peak_{index}",
                     f"meas tran on_{index} when g_{index}=$&level_{index} rise=1 from={SIZING_RISE:.4e}",
                     f"meas tran mean_{index} avg g_{index} from=$&on_{index} to=$&decided"]
    commands += ["print " + " ".join(f"on_{index} mean_{index}" for index in conducting), "destroy all"]
    text = bench.session.run(commands)
    check_errors(text)
    conduction = {name: Conduction(0.0, decided - SIZING_RISE) for name in names}
    for index in conducting:
        conduction[names[index]] = Conduction(value(text, f"mean_{index}"),
                                              value(text, f"on_{index}") - SIZING_RISE)
    for name in INPUT.values():
        if conduction[name].gm <= 0:
            raise MeasureError(f"input device {name} shows gm {conduction[name].gm:.3e} S before the decision")
    return conduction, decided - SIZING_RISE


def source_sigmas(conduction, temperature):
    """Per-sample sigma and turn-on of each source, white up to 1/(2 SOURCE_STEP)."""
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * GAMMA
    sources = {}
    for side, name in INPUT.items():
        sources[f"gate_{side}"] = (math.sqrt(thermal / conduction[name].gm / (2 * SOURCE_STEP)),
                                   conduction[name].start)
    for source, (names, _, _) in DRAIN_SOURCES.items():
        total = sum(max(conduction[name].gm, 0.0) for name in names)
        start = min(conduction[name].start for name in names)
        sources[source] = (math.sqrt(thermal * total / (2 * SOURCE_STEP)), start)
    return sources


# ---------------------------------------------------------------------------
# Noise transient
# ---------------------------------------------------------------------------

class ResetMemory(MeasureError):
    pass


def rise_times(cycles, period):
    return [FIRST_EDGE + cycle * period for cycle in range(cycles)]


def noise_pwl(rng, source, cycles, span, period):
    """Gaussian samples every SOURCE_STEP from the device's turn-on to span after
    each SAE rise, zero elsewhere."""
    sigma, start = source
    # One grid for every source, so their corners add no extra time points.
    start = SOURCE_STEP * math.floor(min(max(start - SOURCE_STEP, 0.0), span - 2 * SOURCE_STEP) / SOURCE_STEP)
    steps = int(round((span - start) / SOURCE_STEP)) + 1
    points = ["0 0"]
    for rise in rise_times(cycles, period):
        samples = sigma * rng.standard_normal(steps)
        samples[0] = samples[-1] = 0.0
        points += [f"{rise + start + j * SOURCE_STEP:.5e} {sample:.5e}" for j, sample in enumerate(samples)]
    return "pwl(" + "\n+ ".join(points) + ")"


def split_pwl(levels_mv, supply, line, period):
    """One data line, the low line dropping by the split, moved just after each SAE fall."""
    def level(split_mv):
        drop = max(split_mv if line == "dlb" else -split_mv, 0.0) * 1e-3
        return f"{supply - drop:.7f}"

    points = [f"0 {level(levels_mv[0])}"]
    for cycle in range(1, len(levels_mv)):
        move = FIRST_EDGE + (cycle - 1) * period + SAE_HIGH + 2 * EDGE
        points += [f"{move:.5e} {level(levels_mv[cycle - 1])}", f"{move + EDGE:.5e} {level(levels_mv[cycle])}"]
    return "pwl(" + "\n+ ".join(points) + ")"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"bench deck holds {text.count(old)} copies of '{old}', not one")
    return text.replace(old, new)


def noise_deck(header, netlist, supply, code, levels_mv, sigmas, span, seed, period):
    """The sa_offset deck, clocked, with the split stepped and the noise sources added.

    The instances stay those of the offset deck, in the same order, so the
    mismatch draw is the same for the same seed.
    """
    rng = np.random.default_rng(seed)
    cycles = len(levels_mv)
    text = amplifier_deck(header, netlist)
    text = replace_once(text, ".param code  = 16", f".param code  = {code}")
    text = replace_once(text, ".param cal   = 1", ".param cal   = 0")
    text = replace_once(text, "VDL   dl_src  0 dc {vdd - max(-split, 0)} ac 1",
                        "VDL   dl_src  0 " + split_pwl(levels_mv, supply, "dl", period))
    text = replace_once(text, "VDLB  dlb_src 0 {vdd - max(split, 0)}",
                        "VDLB  dlb_src 0 " + split_pwl(levels_mv, supply, "dlb", period))
    text = replace_once(text, "VSAE  sae_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)",
                        f"VSAE  sae_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
                        f"{SAE_HIGH - EDGE:.4e} {period:.4e})")
    text = replace_once(text, "XSA   dl dlb sae", "XSA   dl_gate dlb_gate sae")
    text = replace_once(text, "XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1\n", "")
    text = replace_once(text, "CQ    q 0 10f", "CQ    q 0 11.7f")
    sources = ["", "* channel noise of the input pair, at the gates"]
    sources.append("VNA   dl  dl_gate  " + noise_pwl(rng, sigmas["gate_a"], cycles, span, period))
    sources.append("VNB   dlb dlb_gate " + noise_pwl(rng, sigmas["gate_b"], cycles, span, period))
    sources += ["", "* channel noise of the trim fingers and latch, drain to source"]
    for source, (_, drain, source_node) in DRAIN_SOURCES.items():
        sources.append(f"IN_{source} {drain} {source_node} " + noise_pwl(rng, sigmas[source], cycles, span, period))
    return replace_once(text, ".end\n", "\n".join(sources) + "\n.end\n")


def decisions(session, levels_mv, supply, period):
    """Q read before each rising SAE edge after the first, and the reset checked there.

    The latch sides before SAE follow the split, so the reset is judged
    among the reads taken under one level (the next cycle's).
    """
    cycles = len(levels_mv)
    stop = FIRST_EDGE + cycles * period
    commands = [
        "save v(q) v(outp) v(outn) v(xsa.xa) v(xsa.xb)",
        f"tran 10p {stop:.5e} 0 100p",
        "let dx = v(xsa.xa) - v(xsa.xb)",
        "let dout = v(outp) - v(outn)",
    ]
    for cycle in range(cycles):
        read = FIRST_EDGE + (cycle + 1) * period - 2 * EDGE
        commands.append(f"meas tran q_{cycle} find v(q) at={read:.5e}")
        commands.append(f"meas tran dx_{cycle} find dx at={read:.5e}")
        commands.append(f"meas tran do_{cycle} find dout at={read:.5e}")
    for cycle in range(cycles):
        commands.append(f"print q_{cycle} dx_{cycle} do_{cycle}")
    commands.append("destroy all")
    text = session.run(commands)
    check_errors(text)
    answers, sides, outputs = [], [], []
    for cycle in range(cycles):
        q = value(text, f"q_{cycle}")
        if q > (1 - DECIDED) * supply:
            answers.append(1)
        elif q < DECIDED * supply:
            answers.append(0)
        else:
            raise MeasureError(f"Q undecided at {q:.3f} V in noise cycle {cycle}")
        sides.append(value(text, f"dx_{cycle}"))
        outputs.append(value(text, f"do_{cycle}"))
    memory = 0.0
    following = levels_mv[1:] + levels_mv[-1:]
    for level in set(following):
        same = [cycle for cycle in range(cycles) if following[cycle] == level]
        for trace in (sides, outputs):
            memory = max(memory, 1e3 * (max(trace[c] for c in same) - min(trace[c] for c in same)))
    if memory > MEMORY_LIMIT_MV:
        raise ResetMemory(f"the state before SAE moves by {memory:.3f} mV from cycle to cycle: "
                           "the reset does not clear the last decision")
    return answers


def run_noise(folder, header, netlist, supply, code, levels_mv, sigmas, span, seed, name, period):
    path = folder / f"{name}.sp"
    path.write_text(noise_deck(header, netlist, supply, code, levels_mv, sigmas, span, seed, period))
    with sessions_closed() as sessions:
        sessions.append(Session(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(path)], folder, f"{name}.log"))
        check_errors(sessions[0].run(["set num_threads=1"]))
        return decisions(sessions[0], levels_mv, supply, period)


def schedule(centre_mv, offsets_mv, repeats):
    """Levels taken in turn, so a slow drift lands on every level alike."""
    return [centre_mv + offset for _ in range(repeats) for offset in offsets_mv]


def rough_scale(levels_mv, answers):
    """Centre and width from the probe; a clean step gives a quarter of its gap."""
    try:
        probe = fit_scurve(levels_mv, answers)
        return probe.centre_mv, probe.sigma_mv
    except MeasureError as error:
        levels, ones, counts = tally(levels_mv, answers)
        if ones.sum() in (0, counts.sum()) or "below the level spacing" not in str(error):
            raise
        step = int(np.argmax(ones > 0))
        return 0.5 * (levels[step - 1] + levels[step]), 0.25 * (levels[step] - levels[step - 1])


def clocked(periods, log, what, run):
    """run(period) at the first period whose reset clears the last decision, and that period."""
    for period in periods:
        try:
            return run(period), period
        except ResetMemory as error:
            if period == periods[-1]:
                raise
            if log:
                log(f"{what}, clock period {period * 1e9:.0f} ns: {error}")


def transient_noise(header, netlist, folder, supply, temperature, code, trip_mv, seed, log=None):
    """Input-referred latch noise from the spread of decisions around the trip point.

    Returns the S-curve's sigma and centre in mV, with the centre as the
    split DL - DLB of the offset bench.
    """
    folder = Path(folder)
    with sessions_closed() as sessions:
        sessions.append(open_session(folder, header, netlist, "noise_size", amplifier_deck))
        conduction, decided = measure_gm(Bench(sessions[0], supply), code, trip_mv)
    sigmas = source_sigmas(conduction, temperature)
    span = SOURCE_STEP * math.ceil(max(1.5 * decided, 10 * SOURCE_STEP) / SOURCE_STEP)
    if log:
        log(f"output split of 20 mV {decided * 1e12:.0f} ps after SAE starts; noise for {span * 1e12:.0f} ps")
        log("gm (mS) from turn-on (ps) " + " ".join(
            f"{name.split('.')[-1]}={conduction[name].gm * 1e3:.3f}@{conduction[name].start * 1e12:.0f}"
            for name in devices()))
        log("source sigma per sample " + " ".join(f"{key}={sigma:.3g}" for key, (sigma, _) in sigmas.items()))

    probe_levels = schedule(trip_mv, PROBE_OFFSETS_MV, PROBE_REPEATS)
    probe, period = clocked(PERIODS, log, "probe", lambda period: run_noise(
        folder, header, netlist, supply, code, probe_levels, sigmas, span, seed, "noise_probe", period))
    try:
        centre, width = rough_scale(probe_levels, probe)
    except MeasureError as error:
        if not str(error).startswith("all "):
            raise
        # The trip point of the clocked latch lay outside the probe; one wider
        # probe around it.
        if log:
            log(f"probe: {error}; probing {PROBE_WIDEN:g} times wider")
        probe_levels = schedule(trip_mv, [PROBE_WIDEN * offset for offset in PROBE_OFFSETS_MV], PROBE_REPEATS)
        probe = run_noise(folder, header, netlist, supply, code, probe_levels, sigmas, span, seed, "noise_wide",
                          period)
        centre, width = rough_scale(probe_levels, probe)
    if log:
        log(f"probe: centre {centre:+.4f} mV, width {width:.4f} mV")

    fit_levels = schedule(centre, [width * offset for offset in FIT_OFFSETS], FIT_REPEATS)
    answers, period = clocked(PERIODS[PERIODS.index(period):], log, "fit", lambda period: run_noise(
        folder, header, netlist, supply, code, fit_levels, sigmas, span, seed + 1, "noise_fit", period))
    result = fit_scurve(probe_levels + fit_levels, probe + answers)
    if log:
        log(f"fit: sigma {result.sigma_mv:.4f} +- {result.sigma_error_mv:.4f} mV, "
            f"centre {result.centre_mv:+.4f} mV from {result.decisions} decisions")
    return result


# ---------------------------------------------------------------------------
# Bench on the amplifier leaf
# ---------------------------------------------------------------------------

def main():
    import os
    import sys

    folder, header, netlist = bench_files()
    supply = number("SIGNOFF_VDD")
    with sessions_closed() as sessions:
        sessions.append(open_session(folder, header, netlist, "noise_trim", amplifier_deck))
        bench = Bench(sessions[0], supply)
        code = bench.calibrate()
        trimmed = bench.offset_mv(code)
    # A nominal run has no mismatch seed; its noise sources take seed 1.
    seed = number("SIGNOFF_SEED", int) if os.environ.get("SIGNOFF_SEED") else 1
    result = transient_noise(header, netlist, folder, supply, number("SIGNOFF_TEMP"), code, trimmed,
                             seed, log=lambda line: print(line, file=sys.stderr))
    report({"code": code, "trimmed_mv": abs(trimmed), "noise_tran_uv": result.sigma_mv * 1e3})


if __name__ == "__main__":
    run(main, "sa_noise")
