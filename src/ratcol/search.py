# ---------------------------------------------------------------------------
# search.py  successive-approximation trim search of the sense amplifier
# ---------------------------------------------------------------------------
"""Trim search, the same algorithm as the calibration logic.

The search starts at mid-scale and sets the trim bits from the MSB down.
Each trial code gets an odd number of decisions with both data lines at the
precharge level. A majority of Q = 1 means the trial code is too high, so
the trial bit is cleared; otherwise it is kept.

The search keeps the highest code that still decides Q = 0, so the residual
would lie within one step on one side. The amplifier's CAL-gated finger
lowers the characteristic by half a step during the search only, which
turns that truncation into rounding once CAL is released.
"""

from dataclasses import dataclass, field

BITS = 5
VOTES = 3


@dataclass
class SearchResult:
    code: int
    trials: list = field(default_factory=list)
    decisions: list = field(default_factory=list)


def search(decide, bits=BITS, votes=VOTES):
    """Run the search with decide(code) -> Q, called votes times per trial."""
    if bits < 1:
        raise ValueError(f"bits must be at least 1, got {bits}")
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be a positive odd number, got {votes}")

    result = SearchResult(code=0)
    for bit in reversed(range(bits)):
        trial = result.code | (1 << bit)
        answers = []
        for _ in range(votes):
            answer = decide(trial)
            if answer not in (0, 1, True, False):
                raise ValueError(f"decision at code {trial} is {answer!r}, not 0 or 1")
            answers.append(int(answer))
        result.trials.append(trial)
        result.decisions.append(answers)
        if 2 * sum(answers) < votes:
            result.code = trial
    return result


def cycles(bits=BITS, votes=VOTES):
    """Clock cycles from reset release to CAL_DONE."""
    return bits * votes + 2


@dataclass
class LinearAmplifier:
    """Amplifier with a linear trim, in mV seen as DL - DLB at equal inputs.

    offset_mv is the equivalent input at an ideal mid-scale, unit_mv the
    shift of one unit finger (a code step moves two units). finger is
    "cal" for the CAL-gated half-step finger, "permanent" for one that is
    also on while reading, or None.
    """

    offset_mv: float
    unit_mv: float
    finger: str = "cal"
    bits: int = BITS

    def __post_init__(self):
        if self.finger not in ("cal", "permanent", None):
            raise ValueError(f"unknown finger {self.finger!r}")

    def residual_mv(self, code, cal):
        mid = 1 << (self.bits - 1)
        value = self.offset_mv + self.unit_mv * (2 * (code - mid) + 1)
        if self.finger == "permanent" or (self.finger == "cal" and cal):
            value -= self.unit_mv
        return value

    def decide(self, code):
        return self.residual_mv(code, cal=True) > 0

    def read_offset_mv(self, code):
        """Input split at which a read flips, CAL released."""
        return -self.residual_mv(code, cal=False)
