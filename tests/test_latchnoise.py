# ---------------------------------------------------------------------------
# test_latchnoise.py  S-curve fit and noise sources of the latch-noise bench
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ratcol import MeasureError
from ratcol.latchnoise import (SOURCE_STEP, Conduction, ResetMemory, clocked, decisions, fit_scurve, noise_pwl,
                               source_sigmas, split_pwl)

OFFSETS = (-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0)


def synthetic(sigma_mv, centre_mv, repeats=300, seed=7):
    """Decisions of an ideal comparator with Gaussian noise, levels around the centre."""
    rng = np.random.default_rng(seed)
    levels = [centre_mv + sigma_mv * offset for _ in range(repeats) for offset in OFFSETS]
    answers = [int(level + sigma_mv * rng.standard_normal() > centre_mv) for level in levels]
    return levels, answers


# S-curve fit

@pytest.mark.parametrize("sigma, centre", [(0.4, 1.3), (0.4, -1.3), (0.12, -0.05), (2.5, 7.0)])
def test_known_sigma_and_centre(sigma, centre):
    result = fit_scurve(*synthetic(sigma, centre))
    assert result.sigma_mv == pytest.approx(sigma, rel=0.1)
    assert result.centre_mv == pytest.approx(centre, abs=0.1 * sigma)
    assert result.sigma_error_mv < 0.1 * sigma


def test_doubled_sigma_is_seen():
    levels, _ = synthetic(0.4, 0.8)
    rng = np.random.default_rng(3)
    wide = [int(level + 0.8 * rng.standard_normal() > 0.8) for level in levels]
    narrow = fit_scurve(*synthetic(0.4, 0.8, seed=3)).sigma_mv
    doubled = fit_scurve(levels, wide).sigma_mv
    assert doubled / narrow == pytest.approx(2.0, rel=0.15)


def test_centre_sign_follows_the_data():
    assert fit_scurve(*synthetic(0.3, 0.9)).centre_mv > 0.8
    assert fit_scurve(*synthetic(0.3, -0.9)).centre_mv < -0.8


def test_order_of_decisions_does_not_matter():
    levels, answers = synthetic(0.5, -0.4)
    forward = fit_scurve(levels, answers)
    backward = fit_scurve(levels[::-1], answers[::-1])
    assert backward.sigma_mv == pytest.approx(forward.sigma_mv, rel=1e-4)


def test_all_ones_fails():
    levels = [-1.0, 0.0, 1.0] * 10
    with pytest.raises(MeasureError, match="all 30 decisions are 1"):
        fit_scurve(levels, [1] * 30)


def test_all_zeros_fails():
    levels = [-1.0, 0.0, 1.0] * 10
    with pytest.raises(MeasureError, match="all 30 decisions are 0"):
        fit_scurve(levels, [0] * 30)


def test_clean_step_fails_rather_than_zero():
    levels = [-1.0, -0.5, 0.5, 1.0] * 10
    answers = [int(level > 0) for level in levels]
    with pytest.raises(MeasureError, match="below the level spacing"):
        fit_scurve(levels, answers)


def test_falling_curve_fails():
    levels, answers = synthetic(0.4, 0.0, repeats=40)
    with pytest.raises(MeasureError, match="falls from"):
        fit_scurve(levels, [1 - answer for answer in answers])


def test_garbled_decision_fails():
    with pytest.raises(MeasureError, match="not 0 or 1"):
        fit_scurve([0.0, 1.0, 2.0], [0, 2, 1])


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError, match="levels"):
        fit_scurve([0.0, 1.0, 2.0], [0, 1])


# noise sources

def test_source_sigma_known_answer():
    conduction = {name: Conduction(0.0, 300e-12) for name in
                  ("xsa.xm_ina", "xsa.xm_inb", "xsa.xm_lna", "xsa.xm_lnb", "xsa.xm_lpa", "xsa.xm_lpb",
                   "xsa.xm_cal", *(f"xsa.xm_t{side}{k}" for side in "ab" for k in range(5)))}
    conduction["xsa.xm_ina"] = Conduction(2e-3, 150e-12)
    conduction["xsa.xm_inb"] = Conduction(1e-3, 150e-12)
    conduction["xsa.xm_lna"] = Conduction(0.5e-3, 240e-12)
    sources = source_sigmas(conduction, 27.0)
    thermal = 4 * 1.380649e-23 * 300.15
    assert sources["gate_a"][0] == pytest.approx(math.sqrt(thermal / 2e-3 / (2 * SOURCE_STEP)), rel=1e-6)
    assert sources["gate_b"][0] == pytest.approx(sources["gate_a"][0] * math.sqrt(2), rel=1e-6)
    assert sources["latch_na"][0] == pytest.approx(math.sqrt(thermal * 0.5e-3 / (2 * SOURCE_STEP)), rel=1e-6)
    assert sources["latch_na"][1] == pytest.approx(240e-12)
    assert sources["latch_pa"][0] == 0.0


def pwl_points(text):
    words = text.replace("pwl(", "").replace(")", "").replace("\n+ ", " ").split()
    numbers = [float(word) for word in words]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_noise_samples_are_seeded_and_sized():
    first = noise_pwl(np.random.default_rng(5), (1e-3, 100e-12), 200, 400e-12, 5e-9)
    again = noise_pwl(np.random.default_rng(5), (1e-3, 100e-12), 200, 400e-12, 5e-9)
    other = noise_pwl(np.random.default_rng(6), (1e-3, 100e-12), 200, 400e-12, 5e-9)
    assert first == again
    assert first != other
    times, values = pwl_points(first)
    assert np.all(np.diff(times) > 0)
    inner = values[values != 0]
    assert np.std(inner) == pytest.approx(1e-3, rel=0.05)


def test_noise_only_after_turn_on_and_on_one_grid():
    times, values = pwl_points(noise_pwl(np.random.default_rng(1), (1e-3, 130e-12), 3, 400e-12, 5e-9))
    phase = (times[1:] - 1e-9) % 5e-9
    assert phase.min() >= 100e-12 - 1e-15
    assert phase.max() <= 400e-12 + 1e-15
    steps = phase / SOURCE_STEP
    assert np.allclose(steps, np.round(steps), atol=1e-6)


def test_split_drops_the_right_line():
    _, dl = pwl_points(split_pwl([-2.0, 3.0], 1.8, "dl", 5e-9))
    _, dlb = pwl_points(split_pwl([-2.0, 3.0], 1.8, "dlb", 5e-9))
    assert dl[0] == pytest.approx(1.798) and dlb[0] == pytest.approx(1.8)
    assert dl[-1] == pytest.approx(1.8) and dlb[-1] == pytest.approx(1.797)


# noise transient replies

class Reply:
    def __init__(self, q, sides):
        self.q, self.sides = q, sides

    def run(self, commands):
        lines = []
        for cycle, (q, side) in enumerate(zip(self.q, self.sides)):
            lines += [f"q_{cycle} = {q:e}", f"dx_{cycle} = {side:e}", f"do_{cycle} = 0"]
        return "\n".join(lines) + "\n"


def test_decisions_read_from_q():
    levels = [0.0, 1.0, 0.0, 1.0]
    assert decisions(Reply([0.0, 1.8, 1.8, 0.0], [1e-3] * 4), levels, 1.8, 5e-9) == [0, 1, 1, 0]


def test_undecided_q_fails():
    with pytest.raises(MeasureError, match="undecided"):
        decisions(Reply([0.0, 0.9], [0.0, 0.0]), [0.0, 1.0], 1.8, 5e-9)


def test_reset_memory_fails():
    # the same level after a 0 and after a 1 finds the latch sides 1 mV apart
    levels = [0.0, 1.0, 0.0, 1.0]
    with pytest.raises(MeasureError, match="reset does not clear"):
        decisions(Reply([0.0, 1.8, 1.8, 0.0], [1e-3, 1e-3, 2.0e-3, 1e-3]), levels, 1.8, 5e-9)


def test_missing_read_fails():
    with pytest.raises(MeasureError, match="no value of q_2"):
        decisions(Reply([0.0, 1.8], [0.0, 0.0]), [0.0, 1.0, 0.0], 1.8, 5e-9)


def test_clocked_takes_the_first_period_that_clears():
    tried = []

    def run(period):
        tried.append(period)
        if period < 10e-9:
            raise ResetMemory("the reset does not clear the last decision")
        return "answers"

    assert clocked((5e-9, 10e-9, 20e-9), None, "fit", run) == ("answers", 10e-9)
    assert tried == [5e-9, 10e-9]


def test_clocked_fails_when_no_period_clears():
    def run(period):
        raise ResetMemory("the reset does not clear the last decision")

    with pytest.raises(ResetMemory):
        clocked((5e-9, 10e-9), None, "probe", run)
