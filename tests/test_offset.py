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
    assert figures["untrimmed_mv"] == pytest.approx(18.7, abs=0.05)
    assert figures["step_mv"] == pytest.approx(2.6, abs=0.05)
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
