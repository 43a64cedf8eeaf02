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
RESOLUTION_MV = 0.05
BRACKET_MV = 10.0
WIDEST_MV = 160.0
NOISE_START_HZ = 1e6
HELD_LEVEL = 0.9
MARK = "@@ratcol-offset-done@@"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
# Trim lines are driven as in the slice: T from a kit buffer, TB from a kit
# inverter on T.

BENCH = """\
.param split = 0
.param code  = {mid}
.param cal   = 1
.param hold  = 0
.param bit0  = {{code - 2*floor(code/2)}}
.param bit1  = {{floor(code/2)  - 2*floor(code/4)}}
.param bit2  = {{floor(code/4)  - 2*floor(code/8)}}
.param bit3  = {{floor(code/8)  - 2*floor(code/16)}}
.param bit4  = {{floor(code/16) - 2*floor(code/32)}}
.option sparse

* supply
VDD   vdd 0 {{vdd}}
VSS   vss 0 0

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


def trim_lines():
    lines = []
    for bit in reversed(range(BITS)):
        lines.append(f"VT{bit}   t{bit}_src 0 {{vdd*bit{bit}}}")
        lines.append(f"XBT{bit}  t{bit}_src vss vss vdd vdd t{bit}  sky130_fd_sc_hd__buf_1")
        lines.append(f"XBTB{bit} t{bit} vss vss vdd vdd tb{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def deck(header, netlist):
    return (f"* sa_offset  trim search and offset of one sense amplifier\n"
            f".include {header}\n.include {netlist}\n"
            + BENCH.format(mid=MID_CODE, trim=trim_lines()) + ".end\n")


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

    def offset_mv(self, code, centre_mv=0.0):
        """Split at which Q flips at this code with CAL low."""
        half = BRACKET_MV
        while True:
            low, high = centre_mv - half, centre_mv + half
            if self.decide(code, low, 0) == 0 and self.decide(code, high, 0) == 1:
                break
            if half >= WIDEST_MV:
                raise MeasureError(f"no flip of Q within {centre_mv:+.1f} +- {half:.0f} mV at code {code}")
            half *= 2
        while high - low > RESOLUTION_MV:
            middle = 0.5 * (low + high)
            if self.decide(code, middle, 0):
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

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

    def noise_uv(self, code, split_mv, tau):
        stop = 1 / (4 * tau)
        text = self.session.run([
            f"alterparam code = {code}",
            f"alterparam split = {split_mv * 1e-3:.6e}",
            "alterparam cal = 0",
            "alterparam hold = 1",
            "reset",
            f"dc vsaeb 0 {self.supply:.4f} 0.002",
            f"let level = {HELD_LEVEL}*v(vdd)[0]",
            "meas dc sae_level when v(xsa.xa)=$&level fall=1",
            "alter vsaeb dc = $&sae_level",
            "op",
            "let held = v(xsa.xa)/v(vdd)",
            "print held",
            f"noise v(xsa.xa,xsa.xb) vdl dec 20 {NOISE_START_HZ:.3e} {stop:.3e}",
            "print inoise_total",
            "destroy all",
        ])
        check_errors(text)
        held = value(text, "held")
        if abs(held - HELD_LEVEL) > 0.02:
            raise MeasureError(f"internal node held at {held:.3f} VDD, not {HELD_LEVEL} VDD")
        return value(text, "inoise_total") * 1e6


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def environment(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    return text


def measure(bench, transient_noise=None):
    """The bench's figures; transient_noise(code, trimmed_mv) adds the S-curve's sigma."""
    code = bench.calibrate()
    trimmed = bench.offset_mv(code)
    untrimmed = bench.offset_mv(MID_CODE, trimmed)
    below = bench.offset_mv(max(code - 1, 0), trimmed)
    above = bench.offset_mv(min(code + 1, LAST_CODE), trimmed)
    step = (below - above) / (min(code + 1, LAST_CODE) - max(code - 1, 0))
    tau = bench.regeneration_s(code, trimmed + 1.0)
    noise = bench.noise_uv(code, trimmed, tau)
    figures = {
        "trimmed_mv": abs(trimmed),
        "untrimmed_mv": abs(untrimmed),
        "code": code,
        "step_mv": step,
        "noise_uv": noise,
    }
    if transient_noise:
        figures["noise_tran_uv"] = transient_noise(code, trimmed).sigma_mv * 1e3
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


def open_session(folder, header, netlist, name):
    """ngspice in pipe mode on the bench deck NAME.sp, logging to NAME.log."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(header, netlist))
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


def main():
    from ratcol.latchnoise import transient_noise

    folder, header, netlist = bench_files()
    supply = number("SIGNOFF_VDD")
    temperature = number("SIGNOFF_TEMP")
    seed = number("SIGNOFF_SEED", int)

    def scurve(code, trimmed_mv):
        return transient_noise(header, netlist, folder, supply, temperature, code, trimmed_mv, seed,
                               log=lambda line: print(line, file=sys.stderr))

    with sessions_closed() as sessions:
        sessions.append(open_session(folder, header, netlist, "offset"))
        figures = measure(Bench(sessions[0], supply), scurve)
    report(figures)


if __name__ == "__main__":
    run(main, "sa_offset")
