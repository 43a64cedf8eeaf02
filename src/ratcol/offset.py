# ---------------------------------------------------------------------------
# offset.py  trim search and offset of one sense amplifier
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

from ratcol import MeasureError
from ratcol.search import BITS, VOTES, search

MID_CODE = 1 << (BITS - 1)
LAST_CODE = (1 << BITS) - 1
RESOLUTION_MV = 0.1
UNTRIMMED_RESOLUTION_MV = 0.5
BRACKET_MV = 10.0
WIDEST_MV = 160.0
NOISE_START_HZ = 1e6
HELD_LEVEL = 0.9
RATIO_GUESS = 0.2
RATIO_RANGE = (0.02, 1.0)
SAE_START = 0.1
SLICE_STOP_NS = 3.0
TIMING_SPLIT_MV = 25.0
OTHER_SLICES = 15
ROW_WIRE_FF = 12.0
MARK = "@@ratcol-offset-done@@"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ---------------------------------------------------------------------------
# Amplifier bench
# ---------------------------------------------------------------------------
# The amplifier leaf alone between resistive sources, for the sizing loop and
# the transient noise estimate. Trim lines are driven as in the slice: T from
# a kit buffer, TB from a kit inverter on T.

# parameters and supply of both benches
PREAMBLE = """\
.param code  = {mid}
.param cal   = 1
.param hold  = 0
{bits}
.option sparse

* supply
VDD   vdd 0 {{vdd}}
VSS   vss 0 0
"""

AMPLIFIER_BENCH = ".param split = 0\n" + PREAMBLE + """

* data lines, low line drops from the precharge level
VDL   dl_src  0 dc {{vdd - max(-split, 0)}} ac 1
VDLB  dlb_src 0 {{vdd - max(split, 0)}}
RDL   dl_src  dl  2k noisy=0
RDLB  dlb_src dlb 2k noisy=0
CDL   dl  0 20f
CDLB  dlb 0 20f

* sense enable, or a bench level for the noise analysis
VSAE  sae_src 0 pulse(0 {{vdd}} 1n 100p 100p 3n 10n)
RSAE  sae_src sae_in 100 noisy=0
XSAE  sae_in vss vss vdd vdd sae_buf sky130_fd_sc_hd__buf_8
RSAEW sae_buf sae {{10 + 1e12*hold}} noisy=0
VSAEB sae_bias 0 0
RSAEB sae_bias sae {{10 + 1e12*(1 - hold)}} noisy=0
CSAE  sae 0 10f

* trim and calibration lines
{trim}
VCAL  cal_src 0 {{vdd*cal}}
XBCAL cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_1

* amplifier, output latch and its load
XSA   dl dlb sae outp outn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 cal vdd vss sa
XOUT  outp outn q vdd vss outlatch
XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ    q 0 10f
"""

CODE_BITS = """\
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2)  - 2*floor(code/4)}
.param bit2  = {floor(code/4)  - 2*floor(code/8)}
.param bit3  = {floor(code/8)  - 2*floor(code/16)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}"""


def trim_lines(complement=True):
    lines = []
    for bit in reversed(range(BITS)):
        lines.append(f"VT{bit}   t{bit}_src 0 {{vdd*bit{bit}}}")
        lines.append(f"XBT{bit}  t{bit}_src vss vss vdd vdd t{bit}  sky130_fd_sc_hd__buf_1")
        if complement:
            lines.append(f"XBTB{bit} t{bit} vss vss vdd vdd tb{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def amplifier_deck(header, netlist):
    return (f"* sa_amplifier  trim search and offset of the amplifier leaf\n"
            f".include {header}\n.include {netlist}\n"
            + AMPLIFIER_BENCH.format(mid=MID_CODE, bits=CODE_BITS, trim=trim_lines()) + ".end\n")


# ---------------------------------------------------------------------------
# Slice bench
# ---------------------------------------------------------------------------
# The drawn slice as it sits in the macro. In a read the precharge lets go of
# the bitlines, which float with pair 0 selected; a step through a small
# capacitor then lowers one line of the pair by the split, and the timer
# fires SAE with its own driver into the load of all 16 amplifiers. In
# calibration the precharge stays on and CAL is high. The split is read off
# the bitlines as SAE starts to rise, because the coupling ratio depends on
# the corner and the drawing.

SLICE_BENCH = ".param step  = 0\n.param split = 0\n" + PREAMBLE + """

* precharge released at 0.3 ns in a read, held on in calibration
VPCH  pch_src 0 pulse({{vdd*hold}} {{vdd*max(1 - cal, hold)}} 0.3n 100p 100p 20n 40n)
XBPCH pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_2
VSEL  sel_src  0 0
VSELB selb_src 0 {{vdd}}
RSEL  sel_src  sel   100
RSELB selb_src sel_b 100
VWREN wren 0 0
VD    d    0 0
VDB   db   0 0

* Bitline load of 8 cells a line: their pass gates as two kit devices of
* four cells each, one on a stored 0 and one on a stored 1, so that both
* lines leak alike, and 2 fF of wire.
{cells}

* split, a step on the line to be lowered at 0.6 ns
VSTA  sta 0 pwl(0 0 0.6n 0 0.7n {{-max(-step, 0)}})
VSTB  stb 0 pwl(0 0 0.6n 0 0.7n {{-max(step, 0)}})
CSTA  sta bl0  2f
CSTB  stb blb0 2f

* Held lines for the noise analysis: hold releases the precharge and
* connects both bitlines of pair 0 to bench sources, one of them the input.
VHA   bl0_src  0 dc {{vdd - max(-split, 0)}} ac 1
VHB   blb0_src 0 {{vdd - max(split, 0)}}
RHA   bl0_src  bl0  {{100 + 1e12*(1 - hold)}} noisy=0
RHB   blb0_src blb0 {{100 + 1e12*(1 - hold)}} noisy=0

* timer fired at 0.8 ns, as in a read, or SAE held at a bench level
VTRIG trig_src 0 pulse(0 {{vdd}} 0.8n 100p 100p 3n 40n)
XBTRG trig_src vss vss vdd vdd trig sky130_fd_sc_hd__buf_2
VSAEN saen 0 {{vdd}}
XTIM  trig saen sae_drv wloff vdd vss timer
XWOFF wloff vss vss vdd vdd wloff_b sky130_fd_sc_hd__inv_1
RSAEW sae_drv sae {{1 + 1e12*hold}} noisy=0
VSAEB sae_bias 0 0
RSAEB sae_bias sae {{1 + 1e12*(1 - hold)}} noisy=0

* The other 15 amplifiers' SAE gates, tail and reset devices at 15 times
* the width, their SAE wiring (15 times this slice's own) and 12 fF along
* the row.
XLTN  vss sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=45 nf=30 ad=6.525 as=6.525 pd=61.8 ps=61.8 nrd=0.0064 nrs=0.0064
XLRP  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=60 ad=4.35 as=4.35 pd=51.6 ps=51.6 nrd=0.0097 nrs=0.0097
CSAE  sae 0 {sae_ff}f

* trim and calibration lines; the slice makes its own complement
{trim}
VCAL  cal_src 0 {{vdd*cal}}
XBCAL cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_1

* slice and the load on Q
XSL   bl0 blb0 bl1 blb1 pch_b sel sel_b d db wren sae t4 t3 t2 t1 t0 cal q vdd vss slice
XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ    q 0 10f
"""


def cell_loads():
    lines = []
    for line in ("bl0", "blb0", "bl1", "blb1"):
        for stored, node in (("0", "vss"), ("1", "vdd")):
            lines.append(f"XC{stored}{line:<4} {line} vss {node} vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 "
                         "ad=0.4872 as=0.4872 pd=5.68 ps=5.68 nrd=0.17 nrs=0.17")
        lines.append(f"CW{line:<5} {line} 0 2f")
    return "\n".join(lines)


def sae_wire_ff(netlist_text):
    """Capacitance on the slice's own SAE net in its netlist, in fF (none in a schematic)."""
    match = re.search(r"^\.subckt\s+slice\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("the netlist holds no subcircuit slice")
    total = 0.0
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and "SAE" in (words[1].upper(), words[2].upper()):
            try:
                total += float(words[3])
            except ValueError as error:
                raise MeasureError(f"capacitor value {words[3]} is not a number: {line.strip()}") from error
    return total * 1e15


def deck(header, netlist):
    sae = OTHER_SLICES * sae_wire_ff(Path(netlist).read_text()) + ROW_WIRE_FF
    return (f"* sa_offset  trim search and offset of the sense amplifier in the drawn slice\n"
            f".include {header}\n.include {netlist}\n"
            + SLICE_BENCH.format(mid=MID_CODE, bits=CODE_BITS, cells=cell_loads(), trim=trim_lines(False),
                                 sae_ff=f"{sae:.1f}")
            + ".end\n")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def check_errors(text):
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfatal\b|aborted|failed", line, re.IGNORECASE):
            raise MeasureError(f"ngspice reported: {line.strip()}")


def value(text, name):
    """The last 'name = number' line of an ngspice reply."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"no value of {name} in the ngspice reply")
    if not re.fullmatch(NUMBER, found[-1]):
        raise MeasureError(f"{name} = {found[-1]} is not a number")
    number = float(found[-1])
    if not math.isfinite(number):
        raise MeasureError(f"{name} = {found[-1]} is not finite")
    return number


def decision(text):
    """Q at the end of a transient: 1, 0, or a failure when undecided."""
    check_errors(text)
    q = value(text, "qend")
    supply = value(text, "vsup")
    if supply <= 0:
        raise MeasureError(f"supply read as {supply} V")
    if q > 0.7 * supply:
        return 1
    if q < 0.3 * supply:
        return 0
    raise MeasureError(f"Q undecided at {q:.3f} V of {supply:.3f} V")


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

class Session:
    """One simulator process answering commands on a pipe."""

    def __init__(self, command, folder, log="offset.log"):
        self.log = open(Path(folder) / log, "w")
        self.process = subprocess.Popen(
            command, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {MARK}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise MeasureError(f"simulator closed its input ({error})") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                return "".join(lines)
            lines.append(line)
        raise MeasureError("ngspice ended before answering: output truncated")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        status = self.process.wait()
        self.log.close()
        return status


class Bench:
    """Decisions and figures of one amplifier through a session."""

    def __init__(self, session, supply=1.8):
        self.session = session
        self.supply = supply

    def decide(self, code, split_mv, cal):
        text = self.session.run([
            f"alterparam code = {code}",
            f"alterparam split = {split_mv * 1e-3:.6e}",
            f"alterparam cal = {cal}",
            "alterparam hold = 0",
            "reset",
            "tran 10p 3n",
            "let qend = v(q)[length(v(q)) - 1]",
            "let vsup = v(vdd)[length(v(vdd)) - 1]",
            "print qend vsup",
            "destroy all",
        ])
        return decision(text)

    def calibrate(self):
        return search(lambda code: self.decide(code, 0.0, 1), BITS, VOTES).code

    def offset_mv(self, code, centre_mv=0.0, resolution=None):
        """Split at which Q flips at this code with CAL low."""
        resolution = resolution or RESOLUTION_MV
        half = BRACKET_MV
        while True:
            low, high = centre_mv - half, centre_mv + half
            if self.decide(code, low, 0) == 0 and self.decide(code, high, 0) == 1:
                break
            if half >= WIDEST_MV:
                raise MeasureError(f"no flip of Q within {centre_mv:+.1f} +- {half:.0f} mV at code {code}")
            half *= 2
        while high - low > resolution:
            middle = 0.5 * (low + high)
            try:
                answer = self.decide(code, middle, 0)
            except MeasureError as error:
                # Q still undecided at the end of the transient puts the
                # split on the flip point, inside the bracket.
                if "undecided" not in str(error):
                    raise
                return self.seen_mv(code, middle)
            if answer:
                high = middle
            else:
                low = middle
        return 0.5 * (self.seen_mv(code, low) + self.seen_mv(code, high))

    def seen_mv(self, code, split_mv):
        """The split that the amplifier saw when split_mv was asked for."""
        return split_mv

    def regeneration_s(self, code, split_mv):
        text = self.session.run([
            f"alterparam code = {code}",
            f"alterparam split = {split_mv * 1e-3:.6e}",
            "alterparam cal = 0",
            "alterparam hold = 0",
            "reset",
            "tran 2p 2.5n",
            "let spread = v(outp) - v(outn)",
            "meas tran grow_start when spread=0.02 rise=1",
            "meas tran grow_end when spread=0.2 rise=1",
            "print grow_start grow_end",
            "destroy all",
        ])
        check_errors(text)
        tau = (value(text, "grow_end") - value(text, "grow_start")) / math.log(10)
        if tau <= 0:
            raise MeasureError(f"regeneration time constant {tau:.3e} s is not positive")
        return tau

    nodes = ("xsa.xa", "xsa.xb")
    noise_input = "vdl"

    def held_settings(self, code, split_mv):
        """Commands that hold the amplifier at the split for the noise analysis."""
        return [f"alterparam code = {code}", f"alterparam split = {split_mv * 1e-3:.6e}", "alterparam cal = 0",
                "alterparam hold = 1", "reset"]

    def noise_uv(self, code, split_mv, tau):
        side_a, side_b = self.nodes
        stop = 1 / (4 * tau)
        text = self.session.run([
            *self.held_settings(code, split_mv),
            f"dc vsaeb 0 {self.supply:.4f} 0.02",
            f"let level = {HELD_LEVEL}*v(vdd)[0]",
            f"meas dc sae_coarse when v({side_a})=$&level fall=1",
            "let sae_from = sae_coarse - 0.03",
            "let sae_to = sae_coarse + 0.03",
            "dc vsaeb $&sae_from $&sae_to 0.001",
            f"let level = {HELD_LEVEL}*v(vdd)[0]",
            f"meas dc sae_level when v({side_a})=$&level fall=1",
            "alter vsaeb dc = $&sae_level",
            "op",
            f"let held = v({side_a})/v(vdd)",
            "print held",
            f"noise v({side_a},{side_b}) {self.noise_input} dec 20 {NOISE_START_HZ:.3e} {stop:.3e}",
            "print inoise_total",
            "destroy all",
        ])
        check_errors(text)
        held = value(text, "held")
        if abs(held - HELD_LEVEL) > 0.02:
            raise MeasureError(f"internal node held at {held:.3f} VDD, not {HELD_LEVEL} VDD")
        return value(text, "inoise_total") * 1e6


class SliceBench(Bench):
    """Decisions of the amplifier inside the slice, the split on floating bitlines.

    A split is asked for as a step on one bitline and read back off the
    bitlines as SAE starts to rise, less the split that the precharge's
    release leaves by itself. That part belongs to the drawn column, so it
    stays in the offset. The first step sets the coupling ratio, so later
    asks land close to the split wanted, and every figure is given in the
    split that was read.
    """

    noise_input = "vha"

    def __init__(self, session, supply, nodes):
        super().__init__(session, supply)
        self.nodes = nodes
        self.ratio = None
        self.baseline = None
        self.kick_mv = None
        self.seen = {}

    @staticmethod
    def settings(code, step, split, cal, hold):
        """Commands that set the bench for one analysis; step and split in volts."""
        return [f"alterparam code = {code}", f"alterparam step = {step:.6e}", f"alterparam split = {split:.6e}",
                f"alterparam cal = {cal}", f"alterparam hold = {hold}", "reset"]

    def calibrate(self):
        # A transient without noise repeats its decision exactly, so one
        # decision stands for the search's votes.
        return search(lambda code: self.decide(code, 0.0, 1), BITS, 1).code

    def step_v(self, split_mv):
        return split_mv * 1e-3 / (self.ratio or RATIO_GUESS)

    def decide(self, code, split_mv, cal):
        if cal:
            return decision(self.transient(code, 0.0, 1))
        if self.baseline is None:
            text = self.transient(code, 0.0, 0)
            check_errors(text)
            self.baseline = value(text, "seen") * 1e3
        step = self.step_v(split_mv)
        text = self.transient(code, step, 0)
        check_errors(text)
        seen = value(text, "seen") * 1e3 - self.baseline
        if self.ratio is None and abs(step) > 1e-3:
            self.ratio = seen * 1e-3 / step
            if not RATIO_RANGE[0] < self.ratio < RATIO_RANGE[1]:
                raise MeasureError(f"a step of {step:.3f} V moved the bitlines by {seen:.2f} mV")
        self.seen[(code, split_mv)] = seen
        return decision(text)

    def transient(self, code, step, cal):
        """The reply to one transient with the step given in volts."""
        return self.session.run([
            *self.settings(code, step, 0, cal, 0),
            f"tran 10p {SLICE_STOP_NS}n",
            "let qend = v(q)[length(v(q)) - 1]",
            "let vsup = v(vdd)[length(v(vdd)) - 1]",
            "let split_seen = v(bl0) - v(blb0)",
            f"meas tran seen find split_seen when v(sae)={SAE_START * self.supply:.4f} rise=1",
            "print qend vsup seen",
            "destroy all",
        ])

    def seen_mv(self, code, split_mv):
        if (code, split_mv) not in self.seen:
            raise MeasureError(f"no split read at code {code} for {split_mv:+.3f} mV")
        return self.seen[(code, split_mv)]

    def regeneration_s(self, code, split_mv):
        text = self.session.run([
            *self.settings(code, self.step_v(split_mv), 0, 0, 0),
            f"tran 5p {SLICE_STOP_NS}n",
            "let spread = abs(v(xsl.outp) - v(xsl.outn))",
            "meas tran grow_start when spread=0.02 rise=1",
            "meas tran grow_end when spread=0.2 rise=1",
            f"meas tran line_start find v(bl0) when v(sae)={SAE_START * self.supply:.4f} rise=1",
            "meas tran line_low min v(bl0)",
            "print grow_start grow_end line_start line_low",
            "destroy all",
        ])
        check_errors(text)
        tau = (value(text, "grow_end") - value(text, "grow_start")) / math.log(10)
        if tau <= 0:
            raise MeasureError(f"regeneration time constant {tau:.3e} s is not positive")
        self.kick_mv = (value(text, "line_start") - value(text, "line_low")) * 1e3
        return tau

    def read_timing(self, code, split_mv):
        """SAE's edge, 10 to 90 %, and SAE at 50 % to the latch outputs half a supply apart."""
        text = self.session.run([
            *self.settings(code, self.step_v(split_mv), 0, 0, 0),
            f"tran 10p {SLICE_STOP_NS}n",
            "let spread = abs(v(xsl.outp) - v(xsl.outn))",
            f"meas tran sae_low when v(sae)={0.1 * self.supply:.4f} rise=1",
            f"meas tran sae_mid when v(sae)={0.5 * self.supply:.4f} rise=1",
            f"meas tran sae_high when v(sae)={0.9 * self.supply:.4f} rise=1",
            f"meas tran decided when spread={0.5 * self.supply:.4f} rise=1",
            "print sae_low sae_mid sae_high decided",
            "destroy all",
        ])
        check_errors(text)
        edge = value(text, "sae_high") - value(text, "sae_low")
        decision = value(text, "decided") - value(text, "sae_mid")
        if edge <= 0 or decision <= 0:
            raise MeasureError(f"SAE edge {edge:.3e} s and decision {decision:.3e} s must both be positive")
        return {"sae_edge_ns": edge * 1e9, "decision_ns": decision * 1e9}

    def held_settings(self, code, split_mv):
        return self.settings(code, 0, split_mv * 1e-3, 0, 1)


SLICE_PORTS = "BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B SAE T4 T3 T2 T1 T0 CAL Q VDD VSS".split()


def check_slice_ports(netlist_text):
    """Refuse a slice whose subcircuit lacks a bitline, trim or control port."""
    match = re.search(r"^\.subckt\s+slice\s+(.*(?:\n\+.*)*)", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("the netlist holds no subcircuit slice")
    ports = {port.upper() for port in match.group(1).replace("\n+", " ").split()}
    missing = [port for port in SLICE_PORTS if port not in ports]
    if missing:
        raise MeasureError(f"the slice has no port {', '.join(missing)}")


def internal_nodes(netlist_text):
    """The amplifier's integration nodes as the slice's netlist names them."""
    if re.search(r"\bxsa_xa\b", netlist_text) and re.search(r"\bxsa_xb\b", netlist_text):
        return "xsl.xsa_xa", "xsl.xsa_xb"
    if re.search(r"^\.subckt\s+slice\b", netlist_text, re.MULTILINE | re.IGNORECASE) and \
            re.search(r"^xsa\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return "xsl.xsa.xa", "xsl.xsa.xb"
    raise MeasureError("the netlist holds no slice with the amplifier's nodes XA and XB")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def environment(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    return text


def measure(bench):
    """The bench's figures: trim search, offsets, step, noise, and on the slice the read's timing."""
    code = bench.calibrate()
    trimmed = bench.offset_mv(code)
    neighbour = code + 1 if code < LAST_CODE else code - 1
    step = (trimmed - bench.offset_mv(neighbour, trimmed, UNTRIMMED_RESOLUTION_MV)) / (neighbour - code)
    untrimmed = bench.offset_mv(MID_CODE, trimmed + (code - MID_CODE) * step, UNTRIMMED_RESOLUTION_MV)
    tau = bench.regeneration_s(code, trimmed + 1.0)
    noise = bench.noise_uv(code, trimmed, tau)
    figures = {
        "trimmed_mv": abs(trimmed),
        "untrimmed_mv": abs(untrimmed),
        "residual_mv": trimmed,
        "mid_code_mv": untrimmed,
        "code": code,
        "step_mv": step,
        "noise_uv": noise,
    }
    if hasattr(bench, "read_timing"):
        figures["kick_mv"] = bench.kick_mv
        figures.update(bench.read_timing(code, trimmed + TIMING_SPLIT_MV))
    return figures


def bench_files():
    """The run folder, header and netlist that signoff gives a command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return folder, header, netlist


def open_session(folder, header, netlist, name, build=None):
    """ngspice in pipe mode on the bench deck NAME.sp, logging to NAME.log."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text((build or deck)(header, netlist))
    session = Session(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck_path)], folder, f"{name}.log")
    try:
        check_errors(session.run(["set num_threads=1"]))
    except MeasureError:
        session.close()
        raise
    return session


@contextmanager
def sessions_closed():
    """A list for the bench's sessions, every one closed on the way out.

    An error inside stands as it is; after a clean run a simulator that
    ended badly fails the bench.
    """
    sessions = []
    try:
        yield sessions
    except BaseException:
        for session in sessions:
            session.close()
        raise
    statuses = [session.close() for session in sessions]
    for status in statuses:
        if status != 0:
            raise MeasureError(f"ngspice exited with status {status}")


def report(figures):
    """Figures as 'name = number' lines for signoff."""
    for name, number in figures.items():
        print(f"{name} = {number:d}" if isinstance(number, int) else f"{name} = {number:.4g}")


def run(main_function, bench):
    """Run a command bench; a measurement error ends it with status 1."""
    try:
        main_function()
    except MeasureError as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        sys.exit(1)


def number(name, kind=float):
    text = environment(name)
    try:
        return kind(text)
    except ValueError as error:
        raise MeasureError(f"{name} = {text} is not a number") from error


def open_slice(folder, header, netlist, name, supply):
    text = Path(netlist).read_text()
    check_slice_ports(text)
    nodes = internal_nodes(text)
    return SliceBench(open_session(folder, header, netlist, name), supply, nodes)


def main():
    folder, header, netlist = bench_files()
    supply = number("SIGNOFF_VDD")

    with sessions_closed() as sessions:
        bench = open_slice(folder, header, netlist, "offset", supply)
        sessions.append(bench.session)
        figures = measure(bench)
    report(figures)


if __name__ == "__main__":
    run(main, "sa_offset")
