# ---------------------------------------------------------------------------
# test_search.py  trim search on a linear amplifier model
# ---------------------------------------------------------------------------
import pytest

from ratcol.search import LinearAmplifier, cycles, search

UNIT_MV = 1.3


def offsets_mv():
    return [round(-38.0 + 0.1 * step, 1) for step in range(761)]


# design-review example, 1.3 mV units and -20 mV offset

def test_permanent_finger_truncates():
    amplifier = LinearAmplifier(-20.0, UNIT_MV, finger="permanent")
    result = search(amplifier.decide)
    assert result.trials == [16, 24, 20, 22, 23]
    assert result.code == 23
    assert amplifier.residual_mv(result.code, cal=False) == pytest.approx(-1.8)


def test_cal_finger_rounds():
    amplifier = LinearAmplifier(-20.0, UNIT_MV, finger="cal")
    result = search(amplifier.decide)
    assert result.trials == [16, 24, 20, 22, 23]
    assert result.code == 23
    assert amplifier.residual_mv(result.code, cal=False) == pytest.approx(-0.5)
    assert amplifier.read_offset_mv(result.code) == pytest.approx(0.5)


# residual over the whole range

def test_cal_finger_residual_within_half_step():
    worst = 0.0
    for offset in offsets_mv():
        amplifier = LinearAmplifier(offset, UNIT_MV, finger="cal")
        code = search(amplifier.decide).code
        worst = max(worst, abs(amplifier.residual_mv(code, cal=False)))
    assert worst <= UNIT_MV + 1e-9
    assert worst > 0.9 * UNIT_MV


@pytest.mark.parametrize("finger", ["permanent", None])
def test_without_cal_finger_residual_one_sided(finger):
    residuals = []
    for offset in offsets_mv():
        amplifier = LinearAmplifier(offset, UNIT_MV, finger=finger)
        code = search(amplifier.decide).code
        residuals.append(amplifier.residual_mv(code, cal=False))
    assert max(residuals) <= 1e-9
    assert min(residuals) >= -2 * UNIT_MV - 1e-9
    assert min(residuals) < -1.8 * UNIT_MV


# range ends

def test_high_offset_ends_at_code_0():
    amplifier = LinearAmplifier(60.0, UNIT_MV)
    result = search(amplifier.decide)
    assert result.trials == [16, 8, 4, 2, 1]
    assert result.code == 0


def test_low_offset_ends_at_code_31():
    amplifier = LinearAmplifier(-60.0, UNIT_MV)
    result = search(amplifier.decide)
    assert result.trials == [16, 24, 28, 30, 31]
    assert result.code == 31


# majority voting

def wrong_first_vote(amplifier, votes):
    count = {"calls": 0}

    def decide(code):
        answer = amplifier.decide(code)
        if count["calls"] % votes == 0:
            answer = not answer
        count["calls"] += 1
        return answer

    return decide


def test_one_wrong_vote_is_outvoted():
    amplifier = LinearAmplifier(-20.0, UNIT_MV)
    result = search(wrong_first_vote(amplifier, 3), votes=3)
    assert result.code == 23
    assert all(sum(answers) in (1, 2) for answers in result.decisions)


def test_single_vote_follows_the_wrong_vote():
    amplifier = LinearAmplifier(-20.0, UNIT_MV)
    assert search(wrong_first_vote(amplifier, 1), votes=1).code != 23


def test_votes_per_trial():
    calls = []
    search(lambda code: calls.append(code) or False, votes=5)
    assert calls == [16] * 5 + [24] * 5 + [28] * 5 + [30] * 5 + [31] * 5


# arguments

@pytest.mark.parametrize("votes", [0, 2, 4, -1])
def test_even_or_zero_votes_refused(votes):
    with pytest.raises(ValueError):
        search(lambda code: False, votes=votes)


def test_non_binary_decision_refused():
    with pytest.raises(ValueError):
        search(lambda code: 0.5)


def test_calibration_cycles():
    assert cycles(5, 3) == 17
    assert cycles(5, 9) == 47
