# ---------------------------------------------------------------------------
# amplifier.py  sizing problem of the trimmed sense amplifier
# ---------------------------------------------------------------------------
"""The sense amplifier as a problem for ratcol.sizing.

Each evaluation simulates the amplifier alone (schematic, kit models) in
ngspice processes held open in pipe mode, one per corner and one per
mismatch sample, as ratcol.offset does. The amplifier is a copy of the
xschem netlist of cells/sa.sch in which the sized devices take their
widths or lengths from .params, changed by alterparam and reset, with
junction areas and perimeters written from those widths by the rule of
cells/schgen.py. The header of each corner lists the kit's continuous
models in the same way as signoff's corner header, from the corners of
the locked limits. Every figure below comes from these schematic
simulations.

Figures and how they are estimated:

  range_<corner>_mv   smaller of the offsets at code 16 to code 0 and code
                      16 to code 31, no mismatch, at ss_cold, sf_hot and tt.
                      The offset at a code is the DL - DLB split at which Q
                      flips, by bisection to RESOLUTION_MV in the sa_offset
                      bench (CAL low).
  step_<corner>_mv    mean offset change per code over the whole range.
  step_spread         1 - step at sf_hot / step at ss_cold. A trim set at
                      one end of the operating range and read at the other
                      leaves a residual that grows with this spread, so it
                      is held at the first cut's (0.24) or a little above.
  regen_<corner>_ps   SAE at 50 % to OUTP - OUTN at half the supply, with
                      25 mV beyond the offset at code 16, at ss_cold and
                      sf_hot.
  kick_mv             fall of the high data line when SAE rises, at tt:
                      both lines float on LINE_FF at the precharge level,
                      150 mV apart (the designed split at SAE).
  untrimmed_mv        worst-of-20 estimate at tt: the offset at code 16 of
                      SAMPLES fixed-seed mismatch samples gives the spread
                      about the matched amplifier's offset, and the worst of
                      20 is taken as that offset plus WORST_OF_20 spreads.
  trimmed_mv          worst-of-20 estimate at tt: the larger of half the tt
                      step (the rounding left in the worst of 20) and the
                      largest offset, over the samples, at the code nearest
                      zero. That code is found from a linear trim and then
                      walked one code at a time until the offset changes
                      sign, so unit mismatch and uneven steps at the
                      carries count.

Noise and the difference between calibration and reading are not
simulated here; the constraint on trimmed_mv leaves TRIMMED_MARGIN_MV of
the specification's 4 mV for them.
"""

import math
import os
import re
import resource
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ratcol import MeasureError
from ratcol.offset import Bench, Session, amplifier_deck as deck, check_errors, trim_lines, value
from ratcol.sizing import Variable

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC_NETLIST = ROOT / "build" / "sa.spice"
OUTLATCH_NETLIST = ROOT / "build" / "outlatch.spice"
LIMITS = ROOT / "signoff" / "ratcol.limits.toml"
KIT_CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__dfxtp_1"]

# ---------------------------------------------------------------------------
# Variables: one per symmetric group
# ---------------------------------------------------------------------------
# The input pair keeps 4 fingers and the tail 2, so the lower widths keep
# each finger at 0.42 um or more. Below 3 um of input pair the 31 trim
# units overpower it at ss_cold (no flip of Q at code 0 within 0.5 V).
# Trim units keep their 0.42 um width, the kit's minimum, and only their
# length moves. Units much longer than 0.6 um draw more channel charge from
# the internal node than they add current: in a first run of this loop the
# step at sf_hot fell to a quarter at 0.75 um and changed sign at 0.9 um.

VARIABLES = [
    Variable("w_input", 3.0, 10.0, "um", ("M_INA", "M_INB")),
    Variable("w_latch_n", 0.5, 3.0, "um", ("M_LNA", "M_LNB")),
    Variable("w_latch_p", 0.42, 2.0, "um", ("M_LPA", "M_LPB")),
    Variable("w_reset", 0.42, 1.0, "um", ("M_RON", "M_ROP", "M_RXA", "M_RXB")),
    Variable("w_tail", 1.5, 6.0, "um", ("M_TAIL",)),
    Variable("l_unit", 0.45, 0.85, "um", tuple(f"M_T{side}{k}" for side in "AB" for k in range(5)) + ("M_CAL",)),
]
LENGTHS = {"l_unit"}

# ---------------------------------------------------------------------------
# Limits and margins
# ---------------------------------------------------------------------------

RANGE_MIN_MV = 40.0
RANGE_MARGIN_MV = 5.0
TRIMMED_MAX_MV = 4.0
TRIMMED_MARGIN_MV = 1.0
COVER_FRACTION = 0.75
REGEN_MAX_PS = 350.0
STEP_SPREAD_MAX = 0.26
CLEAR_GAIN = 0.10
SLACK_KEPT = 0.25
KICK_REFERENCE_MV = 450.0

SAMPLES = 4
LAST_CODE = 31
MOST_READS = 3
WORST_OF_20 = 2.2
RESOLUTION_MV = 0.25
RANGE_RESOLUTION_MV = 0.5
WIDEST_MV = 400.0
REGEN_SPLIT_MV = 25.0
READ_SPLIT_MV = 150.0
LINE_FF = 17.0
NOMINAL_CORNERS = ["ss_cold", "sf_hot", "tt"]
REGEN_CORNERS = ["ss_cold", "sf_hot"]
WORKERS = 2

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

DEVICE = re.compile(r"^X(M_\w+)\s")
SCHGEN_JUNCTIONS = {
    "ad": "int(({nf}+1)/2) * {w}/{nf} * 0.29",
    "as": "int(({nf}+2)/2) * {w}/{nf} * 0.29",
    "pd": "2*int(({nf}+1)/2) * ({w}/{nf} + 0.29)",
    "ps": "2*int(({nf}+2)/2) * ({w}/{nf} + 0.29)",
    "nrd": "0.29 / {w}",
    "nrs": "0.29 / {w}",
}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_parameters(line):
    return dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))


def present_sizes(netlist_text):
    """The sizes of the schematic, read from its netlist."""
    devices = {}
    for line in logical_lines(netlist_text):
        match = DEVICE.match(line)
        if match:
            devices[match.group(1)] = device_parameters(line)
    sizes = {}
    for v in VARIABLES:
        key = "L" if v.name in LENGTHS else "W"
        found = set()
        for name in v.devices:
            if name not in devices:
                raise MeasureError(f"device {name} of {v.name} is missing from the amplifier's netlist")
            found.add(float(devices[name][key]))
        if len(found) != 1:
            raise MeasureError(f"{v.name}: devices {', '.join(v.devices)} are not tied ({sorted(found)})")
        sizes[v.name] = found.pop()
    return sizes


def parametrised(netlist_text):
    """The amplifier's subcircuit with every sized device on a .param."""
    owner = {}
    for v in VARIABLES:
        for name in v.devices:
            owner[name] = v.name
    out = []
    rewritten = set()
    for line in logical_lines(netlist_text):
        match = DEVICE.match(line)
        if match and match.group(1) in owner:
            name = match.group(1)
            variable = owner[name]
            parameters = device_parameters(line)
            nf = int(parameters["nf"])
            if variable in LENGTHS:
                line = re.sub(r"\bL=\S+", f"L={{sz_{variable}}}", line)
                width = parameters["W"]
            else:
                width = f"sz_{variable}"
                line = re.sub(r"\bW=\S+", f"W={{{width}}}", line)
            for key, rule in SCHGEN_JUNCTIONS.items():
                line = re.sub(rf"\b{key}=('[^']*'|\S+)", f"{key}={{{rule.format(nf=nf, w=width)}}}", line)
            rewritten.add(name)
        out.append(line)
    missing = set(owner) - rewritten
    if missing:
        raise MeasureError(f"devices {', '.join(sorted(missing))} are missing from the amplifier's netlist")
    return "\n".join(out) + "\n"


def kit_cells(names):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (library / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise MeasureError(f"kit cell {name} not found")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def write_netlist(folder, sizes):
    for path in (SCHEMATIC_NETLIST, OUTLATCH_NETLIST):
        if not path.is_file():
            raise MeasureError(f"{path} is missing: run make cells first")
    params = "\n".join(f".param sz_{name} = {number:.4f}" for name, number in sizes.items())
    text = ("* sizing copy of the amplifier, sizes on .params\n" + params + "\n\n"
            + kit_cells(KIT_CELLS) + "\n" + OUTLATCH_NETLIST.read_text() + "\n"
            + parametrised(SCHEMATIC_NETLIST.read_text()))
    path = folder / "cells.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Corner headers
# ---------------------------------------------------------------------------

MODELS = "/sky130A/libs.tech/combined"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, seed=None):
    """Kit models for a corner, with mismatch on when a seed is given."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk") + MODELS
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    lines = [
        f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {root}/continuous/parameters_res_{res}.spice",
        f".include {root}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {root}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{corner['process']}.spice",
              f".include {root}/corners/{corner['process']}/specialized_cells.spice"]
    if res != "nom" or cap != "nom":
        lines += [f".include {root}/rescap/res_{res}__cap_{cap}.spice",
                  f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".option seed={1 if seed is None else seed}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Data-line kick bench
# ---------------------------------------------------------------------------
# The lines are precharged by kit PMOS devices that turn off before SAE,
# so they float as in a read. LINE_FF stands for the bitline and data line
# (about 17 fF each in the first cut's wire and junction estimates).

KICK_BENCH = """\
* sizing_kick  data-line kick of the sense amplifier in a read
.include {header}
.include {netlist}
.param code = 16
.param bit0 = {{code - 2*floor(code/2)}}
.param bit1 = {{floor(code/2)  - 2*floor(code/4)}}
.param bit2 = {{floor(code/4)  - 2*floor(code/8)}}
.param bit3 = {{floor(code/8)  - 2*floor(code/16)}}
.param bit4 = {{floor(code/16) - 2*floor(code/32)}}
.option sparse

VDD   vdd 0 {{vdd}}
VSS   vss 0 0
VLOW  low 0 {{vdd - {split}}}
VPCH  pch_src 0 pulse(0 {{vdd}} 0.7n 50p 50p 10n 20n)
XBPCH pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_1
XPDL  dl  pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPDLB dlb pch_b low vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
CDL   dl  0 {line}f
CDLB  dlb 0 {line}f

VSAE  sae_src 0 pulse(0 {{vdd}} 1n 100p 100p 3n 10n)
RSAE  sae_src sae_in 100
XSAE  sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_8
CSAE  sae 0 10f

{trim}
VCAL  cal_src 0 0
XBCAL cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_1

XSA   dl dlb sae outp outn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 cal vdd vss sa
XOUT  outp outn q vdd vss outlatch
XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ    q 0 10f
.end
"""


# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

# The kit's models need ngspice's HSPICE compatibility, and some of its bins
# fail ngspice's model check at the cold corners (a negative Pclm), so the
# check is off as in signoff's own runs. ngspice reads this file from the
# folder it starts in.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def open_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    session = Session(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(path)], folder, f"{name}.log")
    try:
        check_errors(session.run(["set num_threads=1"]))
    except MeasureError:
        session.close()
        raise
    return session


def set_sizes(session, sizes):
    text = session.run([f"alterparam sz_{name} = {number:.4f}" for name, number in sizes.items()])
    check_errors(text)
    if re.search(r"ignored|no circuit", text, re.IGNORECASE):
        raise MeasureError(f"sizes not taken: {text.strip()}")


class Amplifier(Bench):
    """One ngspice process on the sa_offset bench, sizes set by alterparam."""

    def __init__(self, session, supply):
        super().__init__(session, supply)
        self.guesses = {}

    def size(self, sizes):
        set_sizes(self.session, sizes)

    def flip_mv(self, code, guess_mv, half_mv, resolution=RESOLUTION_MV):
        """Split at which Q flips, to RESOLUTION_MV, searching out from guess_mv."""
        low, high = guess_mv - half_mv, guess_mv + half_mv
        while True:
            low_q, high_q = self.decide(code, low, 0), self.decide(code, high, 0)
            if low_q == 0 and high_q == 1:
                break
            if low_q == 1 and high_q == 0:
                raise MeasureError(f"Q falls as the split rises at code {code}")
            if max(abs(low - guess_mv), abs(high - guess_mv)) > WIDEST_MV:
                raise MeasureError(f"no flip of Q within {guess_mv:+.0f} +- {WIDEST_MV:.0f} mV at code {code}")
            span = high - low
            low, high = (low - 2 * span, low) if low_q == 1 else (high, high + 2 * span)
        while high - low > resolution:
            middle = 0.5 * (low + high)
            try:
                answer = self.decide(code, middle, 0)
            except MeasureError as error:
                # Q still undecided at the end of the transient means the
                # split sits on the flip point, within this bracket.
                if "undecided" not in str(error):
                    raise
                return middle
            if answer:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def offset_mv(self, code, centre_mv=None, half_mv=16.0, resolution=RESOLUTION_MV):
        guess = self.guesses.get(code, centre_mv if centre_mv is not None else 0.0)
        found = self.flip_mv(code, guess, half_mv, resolution)
        self.guesses[code] = found
        return found

    def regeneration_ps(self, code, split_mv):
        text = self.session.run([
            f"alterparam code = {code}",
            f"alterparam split = {split_mv * 1e-3:.6e}",
            "alterparam cal = 0",
            "alterparam hold = 0",
            "reset",
            "tran 2p 2.5n",
            "let vhalf = v(vdd)[0]/2",
            "let spread = abs(v(outp) - v(outn))",
            "meas tran regen_sae when v(sae)=$&vhalf rise=1",
            "meas tran regen_out when spread=$&vhalf rise=1",
            "print regen_sae regen_out",
            "destroy all",
        ])
        check_errors(text)
        delay = (value(text, "regen_out") - value(text, "regen_sae")) * 1e12
        if delay <= 0:
            raise MeasureError(f"regeneration of {delay:.1f} ps is not positive")
        return delay


class Kick:
    def __init__(self, session):
        self.session = session

    def size(self, sizes):
        set_sizes(self.session, sizes)

    def kick_mv(self):
        text = self.session.run([
            "reset",
            "tran 5p 2.5n",
            "meas tran kick_before find v(dl) at=0.95n",
            "meas tran kick_after find v(dl) at=2.4n",
            "let kick_q = v(q)[length(v(q)) - 1]",
            "print kick_before kick_after kick_q",
            "destroy all",
        ])
        check_errors(text)
        return (value(text, "kick_before") - value(text, "kick_after")) * 1e3


# ---------------------------------------------------------------------------
# Problem
# ---------------------------------------------------------------------------

class Problem:
    def __init__(self, folder):
        folder = folder.resolve()
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        self.present = present_sizes(SCHEMATIC_NETLIST.read_text()) if SCHEMATIC_NETLIST.is_file() else None
        netlist = write_netlist(folder, self.present or {v.name: v.low for v in VARIABLES})
        table = corners()
        self.sessions = []
        self.nominal = {}
        self.samples = []
        self.lines = []
        try:
            for name in NOMINAL_CORNERS:
                corner = table[name]
                path = folder / f"header_{name}.spice"
                path.write_text(header(corner))
                session = open_deck(folder, f"nominal_{name}", deck(path, netlist))
                self.sessions.append(session)
                self.nominal[name] = Amplifier(session, corner["vdd"])
            tt = table["tt"]
            for seed in range(1, SAMPLES + 1):
                path = folder / f"header_tt_sample_{seed}.spice"
                path.write_text(header(tt, seed))
                session = open_deck(folder, f"sample_{seed}", deck(path, netlist))
                self.sessions.append(session)
                self.samples.append(Amplifier(session, tt["vdd"]))
            path = folder / "header_tt.spice"
            session = open_deck(folder, "kick", KICK_BENCH.format(
                header=path, netlist=netlist, split=READ_SPLIT_MV * 1e-3, line=LINE_FF, trim=trim_lines()))
            self.sessions.append(session)
            self.kick = Kick(session)
        except BaseException:
            self.close()
            raise

    def close(self):
        for session in self.sessions:
            session.close()
        self.sessions = []

    @staticmethod
    def child_cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    # figures of one point
    def corner_figures(self, name, sizes):
        bench = self.nominal[name]
        bench.size(sizes)
        middle = bench.offset_mv(16, 0.0)
        bottom = bench.offset_mv(0, middle + 80.0, resolution=RANGE_RESOLUTION_MV)
        top = bench.offset_mv(LAST_CODE, middle - 80.0, resolution=RANGE_RESOLUTION_MV)
        figures = {
            f"offset16_{name}_mv": middle,
            f"range_{name}_mv": min(bottom - middle, middle - top),
            f"step_{name}_mv": (bottom - top) / 31,
        }
        if name in REGEN_CORNERS:
            figures[f"regen_{name}_ps"] = bench.regeneration_ps(16, middle + REGEN_SPLIT_MV)
        return figures

    def sample_figures(self, index, sizes, nominal_tt):
        """Offset at code 16, and at the code nearest zero that a search would keep."""
        bench = self.samples[index]
        bench.size(sizes)
        offset = bench.offset_mv(16, nominal_tt["offset16_tt_mv"], resolution=RANGE_RESOLUTION_MV)
        step = nominal_tt["step_tt_mv"]
        code = min(LAST_CODE, max(0, round(16 + offset / step)))
        read = {code: bench.flip_mv(code, offset - step * (code - 16), max(step, 2.0))}

        # The offset falls as the code rises. Walk one code at a time until
        # the offset changes sign, as the search's decisions would.
        direction = 1 if read[code] > 0 else -1
        while 0 <= code + direction <= LAST_CODE and len(read) < MOST_READS:
            neighbour = code + direction
            read[neighbour] = bench.flip_mv(neighbour, read[code] - direction * step, max(step, 2.0))
            if (read[neighbour] > 0) != (read[code] > 0):
                break
            code = neighbour
        best = min(read, key=lambda c: abs(read[c]))
        return {"offset": offset, "code": best, "trimmed": read[best]}

    def evaluate(self, sizes):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            corner_jobs = {name: pool.submit(self.corner_figures, name, sizes) for name in NOMINAL_CORNERS}
            kick_job = pool.submit(self.kick_size_and_measure, sizes)
            figures = {}
            for job in corner_jobs.values():
                figures.update(job.result())
            sample_jobs = [pool.submit(self.sample_figures, index, sizes, figures) for index in range(SAMPLES)]
            samples = [job.result() for job in sample_jobs]
            figures["kick_mv"] = kick_job.result()

        spread = math.sqrt(sum((s["offset"] - figures["offset16_tt_mv"]) ** 2 for s in samples) / SAMPLES)
        figures["sample_offsets_mv"] = [round(s["offset"], 2) for s in samples]
        figures["sample_trimmed_mv"] = [round(s["trimmed"], 2) for s in samples]
        figures["spread_mv"] = spread
        figures["untrimmed_mv"] = abs(figures["offset16_tt_mv"]) + WORST_OF_20 * spread
        figures["sample_codes"] = [s["code"] for s in samples]
        cold, hot = figures["step_ss_cold_mv"], figures["step_sf_hot_mv"]
        figures["step_spread"] = 1 - hot / cold if cold > 0 else 2.0
        figures["trimmed_mv"] = max(0.5 * figures["step_tt_mv"], max(abs(s["trimmed"]) for s in samples))
        return objective(figures), constraints(figures), figures

    def kick_size_and_measure(self, sizes):
        self.kick.size(sizes)
        return self.kick.kick_mv()

    def log(self, evaluation):
        text = line_of(evaluation)
        self.lines.append(text)
        print(text, flush=True)


# ---------------------------------------------------------------------------
# Objective and constraints
# ---------------------------------------------------------------------------
# After equation (2) of the cited paper, the objective is a weighted sum of
# normalised figures: the data-line kick (the input pair's capacitance)
# against the trimmed offset, each over its reference.

def objective(figures):
    return figures["kick_mv"] / KICK_REFERENCE_MV + figures["trimmed_mv"] / TRIMMED_MAX_MV


def constraints(figures):
    ranges = [figures[f"range_{name}_mv"] for name in NOMINAL_CORNERS]
    return {
        "range_ss_cold": RANGE_MIN_MV + RANGE_MARGIN_MV - figures["range_ss_cold_mv"],
        "range_sf_hot": RANGE_MIN_MV + RANGE_MARGIN_MV - figures["range_sf_hot_mv"],
        "covers_untrimmed": figures["untrimmed_mv"] - COVER_FRACTION * min(ranges),
        "trimmed": figures["trimmed_mv"] - (TRIMMED_MAX_MV - TRIMMED_MARGIN_MV),
        "regen_ss_cold": figures["regen_ss_cold_ps"] - REGEN_MAX_PS,
        "regen_sf_hot": figures["regen_sf_hot_ps"] - REGEN_MAX_PS,
        "step_spread": figures["step_spread"] - STEP_SPREAD_MAX,
    }


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def line_of(evaluation):
    sizes = " ".join(f"{evaluation.x[v.name]:5.2f}" for v in VARIABLES)
    if evaluation.failure:
        return f"{evaluation.index:3d}  {evaluation.phase:8s} {sizes}  failed: {evaluation.failure}"
    f = evaluation.figures
    return (f"{evaluation.index:3d}  {evaluation.phase:8s} {sizes}  {evaluation.objective:6.3f} "
            f"{'yes' if evaluation.feasible else 'no ':3s} {f['range_ss_cold_mv']:6.1f}{f['range_sf_hot_mv']:6.1f} "
            f"{f['step_tt_mv']:5.2f} {f['untrimmed_mv']:6.1f} {f['trimmed_mv']:5.2f} "
            f"{f['regen_ss_cold_ps']:6.0f}{f['regen_sf_hot_ps']:6.0f} {f['kick_mv']:6.0f}")


HEADINGS = "\n".join([
    f"{'#':>3s}  {'phase':8s} {'input':>5s} {'latn':>5s} {'latp':>5s} {'reset':>5s} {'tail':>5s} {'unit':>5s}  "
    f"{'object':>6s} {'ok':3s} {'range':>6s}{'range':>6s} {'step':>5s} {'untrim':>6s} {'trim':>5s} "
    f"{'regen':>6s}{'regen':>6s} {'kick':>6s}",
    f"{'':3s}  {'':8s} {'':5s} {'':5s} {'':5s} {'':5s} {'':5s} {'':5s}  "
    f"{'':6s} {'':3s} {'ss_c':>6s}{'sf_h':>6s} {'tt':>5s} {'tt':>6s} {'tt':>5s} "
    f"{'ss_c':>6s}{'sf_h':>6s} {'tt':>6s}",
])


def record(result, present, command, cpu_seconds):
    """The run's record as text."""
    best = result.best
    start = result.evaluations[0]
    out = [
        "Sense-amplifier sizing record",
        f"Generated by src/ratcol/sizing.py with `{command}` (make size). Do not edit.",
        "",
        "1. Run",
        "",
        f"Seed {result.seed}, an initial Latin hypercube of {result.initial} points (the first replaced by the",
        f"present sizes), then expected improvement with constraints up to {result.budget} evaluations.",
        f"The run took {cpu_seconds / 60:.1f} CPU minutes (the loop and its ngspice processes).",
        "Every figure is from schematic simulations of the amplifier alone (ngspice, kit continuous",
        "models, corners of the locked limits), made by ratcol.amplifier in build/sizing.",
        "",
        "2. Variables",
        "",
        "Each variable sizes every device of one symmetric group. The table below gives the range searched.",
        "",
        f"  {'variable':10s} {'low':>6s} {'high':>6s} {'present':>8s}  devices",
    ]
    for v in VARIABLES:
        devices = ", ".join(v.devices) if len(v.devices) <= 4 else f"{v.devices[0]} to {v.devices[-2]}, {v.devices[-1]}"
        kind = "length" if v.name in LENGTHS else "width"
        out.append(f"  {v.name:10s} {v.low:6.2f} {v.high:6.2f} {present[v.name]:8.2f}  {kind} of {devices}")
    out += [
        "",
        "3. Objective and constraints",
        "",
        f"The objective is kick_mv / {KICK_REFERENCE_MV:.0f} + trimmed_mv / {TRIMMED_MAX_MV:.0f}, the data-line kick",
        "against the trimmed offset, each over its reference. The constraints, each held at zero or below, are:",
        "",
        f"  range_ss_cold     {RANGE_MIN_MV + RANGE_MARGIN_MV:.0f} mV - range at ss_cold (the specification's 40 mV, "
        f"{RANGE_MARGIN_MV:.0f} mV kept for layout)",
        f"  range_sf_hot      the same at sf_hot",
        f"  covers_untrimmed  untrimmed_mv - {COVER_FRACTION} x the smallest range of ss_cold, sf_hot and tt",
        f"  trimmed           trimmed_mv - {TRIMMED_MAX_MV - TRIMMED_MARGIN_MV:.0f} mV (the specification's 4 mV, "
        f"{TRIMMED_MARGIN_MV:.0f} mV kept for noise and reading)",
        f"  regen_ss_cold     regeneration at ss_cold - {REGEN_MAX_PS:.0f} ps (the access budget's stage)",
        f"  regen_sf_hot      the same at sf_hot",
        f"  step_spread       1 - step at sf_hot / step at ss_cold - {STEP_SPREAD_MAX} (a trim set at one end of",
        "                    the operating range and read at the other leaves more as the spread grows)",
        "",
        "How each figure is estimated is written in src/ratcol/amplifier.py.",
        "",
        "4. Evaluations",
        "",
        "The loop's sizes replace the present ones only for a clear gain: an objective at least",
        f"{CLEAR_GAIN:.0%} lower, with every constraint keeping at least {SLACK_KEPT:.0%} "
        "of the slack it has at the present",
        "sizes, because a layout of the present sizes exists and every constraint has a layout margin.",
        "",
        "The table below lists every evaluation in order: the sizes in um (input pair width, latch NMOS",
        "and PMOS widths, reset and tail widths, trim unit length), the objective, whether every",
        "constraint held, the ranges at ss_cold and sf_hot (mV), the tt step (mV), the untrimmed and",
        "trimmed offset estimates at tt (mV), the regeneration at ss_cold and sf_hot (ps) and the kick",
        "at tt (mV).",
        "",
        HEADINGS,
    ]
    out += [line_of(e) for e in result.evaluations]
    out += ["", "5. Best point", ""]
    if best is None:
        out.append("No evaluation met every constraint.")
    else:
        out += [f"Evaluation {best.index} is the best feasible point. The table below sets it beside the present",
                f"sizes (evaluation {start.index}).", "",
                f"  {'':22s} {'present':>9s} {'best':>9s}"]
        for v in VARIABLES:
            out.append(f"  {v.name + ' (um)':22s} {start.x[v.name]:9.3f} {best.x[v.name]:9.3f}")
        out.append(f"  {'objective':22s} {start.objective:9.3f} {best.objective:9.3f}")
        for name in FIGURES:
            if name in best.figures and name in start.figures:
                out.append(f"  {name:22s} {start.figures[name]:9.2f} {best.figures[name]:9.2f}")
        for name in ("sample_offsets_mv", "sample_codes", "sample_trimmed_mv"):
            out.append(f"  {name:22s} present {start.figures.get(name)}, best {best.figures.get(name)}")
    out += ["", "6. Outcome", ""] + outcome(start, best)
    return "\n".join(out) + "\n"


def outcome(start, best):
    """Whether the best point is a clear gain over the present sizes, and why."""
    if best is None:
        return ["No feasible point was found, so the present sizes stay."]
    if start.failure or not start.feasible:
        return ["The present sizes do not meet every constraint, so the best point is a clear gain."]
    gain = 1 - best.objective / start.objective
    eroded = [name for name, value in start.constraints.items()
              if best.constraints[name] > SLACK_KEPT * value]
    lines = [f"The best point lowers the objective by {gain:.1%}."]
    if eroded:
        lines += ["It keeps less than the set share of the present slack on the constraints below (the",
                  "present and best values, zero or below meets).", ""]
        lines += [f"  {name:18s} {start.constraints[name]:9.2f} {best.constraints[name]:9.2f}" for name in eroded]
        lines.append("")
    if gain >= CLEAR_GAIN and not eroded:
        lines.append("This is a clear gain: the best point's sizes replace the present ones.")
    else:
        lines.append("This is not a clear gain, so the present sizes stay.")
    return lines


FIGURES = ["range_ss_cold_mv", "range_sf_hot_mv", "range_tt_mv", "step_ss_cold_mv", "step_sf_hot_mv", "step_tt_mv",
           "step_spread",
           "offset16_tt_mv", "spread_mv", "untrimmed_mv", "trimmed_mv", "regen_ss_cold_ps", "regen_sf_hot_ps",
           "kick_mv"]
