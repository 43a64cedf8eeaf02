# ---------------------------------------------------------------------------
# test_offset.py  offset extraction from ngspice replies
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.offset import Bench, Session, decision, measure, value
from ratcol.search import LinearAmplifier

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8


class FakeSession:
    """Answers the bench's commands as ngspice would, from a linear model."""

    def __init__(self, amplifier, tau=30e-12, noise=400e-6, held=0.9):
        self.amplifier = amplifier
        self.tau = tau
        self.noise = noise
        self.held = held
        self.state = {"code": 16, "split": 0.0, "cal": 1, "hold": 0}

    def run(self, commands):
        for line in commands:
            match = re.fullmatch(r"alterparam (\w+) = (\S+)", line)
            if match:
                self.state[match.group(1)] = float(match.group(2))
        code = int(self.state["code"])
        seen = self.state["split"] * 1e3 + self.amplifier.residual_mv(code, cal=bool(self.state["cal"]))
        if "print qend vsup" in commands:
            return f"qend = {SUPPLY if seen > 0 else 0.0:e}\nvsup = {SUPPLY:e}\n"
        if "print grow_start grow_end" in commands:
            return f"grow_start = {1.2e-9:e}\ngrow_end = {1.2e-9 + self.tau * 2.302585:e}\n"
        if "print inoise_total" in commands:
            return f"sae_level = 7.1e-01\nheld = {self.held:e}\ninoise_total = {self.noise:e}\n"
        raise AssertionError(f"unexpected commands {commands}")


def offset_of(offset_mv, code=16):
    bench = Bench(FakeSession(LinearAmplifier(offset_mv, 1.5)))
    return bench.offset_mv(code)


# one reply

def test_value_from_recorded_reply():
    text = (CASES / "offset_reply.txt").read_text()
    assert value(text, "qend") == pytest.approx(1.8, abs=1e-6)
    assert value(text, "vsup") == pytest.approx(1.8)
    assert decision(text) == 1


def test_recorded_reply_halved_is_undecided():
    text = (CASES / "offset_reply.txt").read_text()
    text = text.replace("qend = 1.7999999956e+00", "qend = 8.999999978e-01")
    with pytest.raises(MeasureError, match="undecided"):
        decision(text)


def test_recorded_reply_truncated_fails():
    text = (CASES / "offset_reply.txt").read_text()
    text = text[:text.index("print qend vsup")]
    with pytest.raises(MeasureError, match="no value of qend"):
        decision(text)


def test_decision_low():
    assert decision("qend = 1.2e-05\nvsup = 1.8\n") == 0


@pytest.mark.parametrize("text, words", [
    ("vsup = 1.8\n", "no value of qend"),
    ("qend = 1.8\n", "no value of vsup"),
    ("qend = 1.8e+0x\nvsup = 1.8\n", "not a number"),
    ("qend = nan\nvsup = 1.8\n", "not a number"),
    ("qend = 0.9\nvsup = 1.8\n", "undecided"),
    ("Error: no such vector v(q)\nqend = 1.8\nvsup = 1.8\n", "ngspice reported"),
    ("tran simulation(s) aborted\nqend = 1.8\nvsup = 1.8\n", "ngspice reported"),
    ("", "no value of qend"),
])
def test_bad_reply_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        decision(text)


# offset by bisection

def test_known_offset():
    # residual at code 16 is offset + one unit, read back as its negative
    assert offset_of(3.7) == pytest.approx(-5.2, abs=0.05)


def test_sign_flip():
    assert offset_of(-6.7) == pytest.approx(5.2, abs=0.05)
    assert offset_of(-6.7) == pytest.approx(-offset_of(3.7), abs=0.1)


def test_halved_value():
    assert offset_of(-1.5 - 6.0) == pytest.approx(6.0, abs=0.05)
    assert offset_of(-1.5 - 3.0) == pytest.approx(3.0, abs=0.05)


def test_offset_out_of_reach_fails():
    with pytest.raises(MeasureError, match="no flip"):
        offset_of(400.0)


# whole measurement

def test_measure_figures():
    amplifier = LinearAmplifier(-20.0, 1.3)
    figures = measure(Bench(FakeSession(amplifier, tau=25e-12, noise=350e-6)))
    assert figures["code"] == 23
    assert figures["trimmed_mv"] == pytest.approx(0.5, abs=0.05)
    # untrimmed and step are found to 0.5 mV
    assert figures["untrimmed_mv"] == pytest.approx(18.7, abs=0.25)
    assert figures["step_mv"] == pytest.approx(2.6, abs=0.25)
    assert figures["noise_uv"] == pytest.approx(350.0)


def test_measure_swapped_polarity():
    amplifier = LinearAmplifier(20.0, 1.3)
    figures = measure(Bench(FakeSession(amplifier)))
    assert figures["code"] == 8
    assert figures["untrimmed_mv"] == pytest.approx(21.3, abs=0.05)
    assert figures["trimmed_mv"] <= 1.3


def test_noise_off_the_integration_bias_fails():
    with pytest.raises(MeasureError, match="held at"):
        measure(Bench(FakeSession(LinearAmplifier(-20.0, 1.3), held=0.5)))


def test_regeneration_without_growth_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure(Bench(FakeSession(LinearAmplifier(-20.0, 1.3), tau=-1e-12)))


# simulator process

def test_truncated_output_fails(tmp_path):
    script = "import sys; sys.stdin.readline(); print('qend = 1.8'); sys.stdout.flush()"
    session = Session([sys.executable, "-c", script], tmp_path)
    with pytest.raises(MeasureError, match="truncated"):
        Bench(session).decide(16, 0.0, 1)
    session.close()


def test_missing_environment_fails(monkeypatch):
    from ratcol import offset
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        offset.main()


# amplifier inside the slice, split read off the bitlines

class FakeSlice:
    """Answers the slice bench's transients: a step moves the bitlines by
    ratio times its size on top of the split the precharge's release leaves."""

    def __init__(self, offset_mv, ratio=0.065, baseline_mv=1.2, garble=False):
        self.offset_mv = offset_mv
        self.ratio = ratio
        self.baseline_mv = baseline_mv
        self.garble = garble
        self.state = {"code": 16, "step": 0.0, "cal": 1}

    def run(self, commands):
        for line in commands:
            match = re.fullmatch(r"alterparam (\w+) = (\S+)", line)
            if match:
                self.state[match.group(1)] = float(match.group(2))
        seen = self.baseline_mv + self.ratio * self.state["step"] * 1e3
        q = SUPPLY if seen - self.baseline_mv > self.offset_mv else 0.0
        if self.garble:
            return f"qend = {q:e}\nvsup = {SUPPLY:e}\n"
        return f"qend = {q:e}\nvsup = {SUPPLY:e}\nseen = {seen * 1e-3:e}\n"


def slice_offset(offset_mv, **kwargs):
    from ratcol.offset import SliceBench
    return SliceBench(FakeSlice(offset_mv, **kwargs), SUPPLY, ("a", "b")).offset_mv(16)


@pytest.mark.parametrize("offset_mv", [-7.3, 2.9])
def test_slice_offset_in_the_split_read(offset_mv):
    assert slice_offset(offset_mv) == pytest.approx(offset_mv, abs=0.1)


def test_slice_offset_independent_of_the_coupling():
    # a coupling twice or half the first guess gives the same split
    assert slice_offset(4.0, ratio=0.4) == pytest.approx(4.0, abs=0.1)
    assert slice_offset(4.0, ratio=0.1) == pytest.approx(4.0, abs=0.1)


def test_slice_release_split_stays_in_the_offset():
    # the release's own split is taken off what is read, not added to it
    assert slice_offset(3.0, baseline_mv=5.0) == pytest.approx(3.0, abs=0.1)
    assert slice_offset(3.0, baseline_mv=-5.0) == pytest.approx(3.0, abs=0.1)


def test_slice_without_split_reading_fails():
    with pytest.raises(MeasureError, match="no value of seen"):
        slice_offset(3.0, garble=True)


def test_slice_step_that_moves_nothing_fails():
    with pytest.raises(MeasureError, match="moved the bitlines"):
        slice_offset(3.0, ratio=1e-4)


def test_internal_nodes_of_extraction_and_schematic():
    from ratcol.offset import internal_nodes
    extracted = ".subckt slice BL0 BLB0\nX1 xsa_xa dl xsa_tail VSS nfet\nX2 xsa_xb dlb xsa_tail VSS nfet\n.ends\n"
    schematic = ".subckt slice BL0 BLB0\nXsa DL DLB SAE OUTP OUTN sa\n.ends\n"
    assert internal_nodes(extracted) == ("xsl.xsa_xa", "xsl.xsa_xb")
    assert internal_nodes(schematic) == ("xsl.xsa.xa", "xsl.xsa.xb")
    with pytest.raises(MeasureError, match="no slice"):
        internal_nodes(".subckt sa DL DLB\n.ends\n")


@pytest.mark.parametrize("ports, missing", [
    ("BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS", None),
    ("DL DLB PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS", "BL0, BLB0, BL1, BLB1"),
    ("BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE CAL Q VDD VSS", "T4, T3, T2, T1, T0"),
])
def test_slice_ports(ports, missing):
    from ratcol.offset import check_slice_ports
    words = ports.split()
    text = f".subckt slice {' '.join(words[:8])}\n+ {' '.join(words[8:])}\n.ends\n"
    if missing is None:
        check_slice_ports(text)
    else:
        with pytest.raises(MeasureError, match=f"no port {missing}"):
            check_slice_ports(text)


class TimingReply:
    def __init__(self, reply):
        self.reply = reply

    def run(self, commands):
        return self.reply


def test_read_timing_known_answer():
    from ratcol.offset import SliceBench
    reply = "sae_low = 1.20e-09\nsae_mid = 1.26e-09\nsae_high = 1.33e-09\ndecided = 1.55e-09\n"
    timing = SliceBench(TimingReply(reply), SUPPLY, ("a", "b")).read_timing(16, 25.0)
    assert timing["sae_edge_ns"] == pytest.approx(0.13)
    assert timing["decision_ns"] == pytest.approx(0.29)


@pytest.mark.parametrize("reply, words", [
    ("sae_low = 1.33e-09\nsae_mid = 1.26e-09\nsae_high = 1.20e-09\ndecided = 1.55e-09\n", "must both be positive"),
    ("sae_low = 1.20e-09\nsae_mid = 1.26e-09\nsae_high = 1.33e-09\ndecided = 1.1e-09\n", "must both be positive"),
    ("sae_low = 1.20e-09\nsae_mid = 1.26e-09\nsae_high = 1.33e-09\n", "no value of decided"),
])
def test_read_timing_bad_reply_fails(reply, words):
    from ratcol.offset import SliceBench
    with pytest.raises(MeasureError, match=words):
        SliceBench(TimingReply(reply), SUPPLY, ("a", "b")).read_timing(16, 25.0)


def test_slice_undecided_at_the_flip_point_ends_the_search():
    from ratcol.offset import SliceBench

    class Undecided(FakeSlice):
        def run(self, commands):
            reply = super().run(commands)
            seen = self.ratio * self.state["step"] * 1e3
            if self.state["cal"] == 0 and self.state["step"] != 0 and abs(seen - self.offset_mv) < 0.3:
                reply = re.sub(r"qend = \S+", f"qend = {SUPPLY / 2:e}", reply)
            return reply

    offset = SliceBench(Undecided(2.0), SUPPLY, ("a", "b")).offset_mv(16)
    assert offset == pytest.approx(2.0, abs=0.3)


def test_sae_wiring_of_the_slice():
    from ratcol.offset import sae_wire_ff
    text = (".subckt slice BL0 SAE VDD VSS\nC1 SAE VSS 5e-15\nC2 xsa_tail SAE 1.5e-15\nC3 BL0 VSS 9e-15\n.ends\n"
            "C9 SAE 0 1e-12\n")
    assert sae_wire_ff(text) == pytest.approx(6.5)
    assert sae_wire_ff(".subckt slice BL0 SAE\nXsa DL DLB SAE sa\n.ends\n") == 0.0
    with pytest.raises(MeasureError, match="not a number"):
        sae_wire_ff(".subckt slice SAE\nC1 SAE VSS 5f\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit slice"):
        sae_wire_ff(".subckt sa SAE\n.ends\n")
