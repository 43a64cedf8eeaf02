# ---------------------------------------------------------------------------
# test_sizing.py  sizing loop on analytic functions with known optima
# ---------------------------------------------------------------------------
import math

import pytest

from ratcol import MeasureError
from ratcol.sizing import Variable, minimize

SEED = 1
INITIAL = 8
BUDGET = 30


# ---------------------------------------------------------------------------
# Analytic problems
# ---------------------------------------------------------------------------
# Branin-Hoo has three global minima of 0.397887, at (-pi, 12.275),
# (pi, 2.275) and (9.42478, 2.475). A disk of radius 4 about (pi, 2.275)
# keeps one of them, inside the feasible region.
BRANIN_MINIMUM = 0.397887
BRANIN_AT = (math.pi, 2.275)
BRANIN = [Variable("x1", -5.0, 10.0, ""), Variable("x2", 0.0, 15.0, "")]

# Rosenbrock has its minimum of 0 at (1, 1). The cut x1 <= 0.5 excludes it,
# and along the valley x2 = x1^2 the value is (1 - x1)^2, so the constrained
# minimum is 0.25 at (0.5, 0.25), on the cut.
ROSENBROCK_MINIMUM = 0.25
ROSENBROCK_AT = (0.5, 0.25)
ROSENBROCK = [Variable("x1", -1.5, 1.5, ""), Variable("x2", -0.5, 2.5, "")]


def branin(x):
    x1, x2 = x["x1"], x["x2"]
    b, c, t = 5.1 / (4 * math.pi ** 2), 5 / math.pi, 1 / (8 * math.pi)
    value = (x2 - b * x1 ** 2 + c * x1 - 6) ** 2 + 10 * (1 - t) * math.cos(x1) + 10
    disk = (x1 - BRANIN_AT[0]) ** 2 + (x2 - BRANIN_AT[1]) ** 2 - 16
    return value, {"disk": disk}, {}


def rosenbrock(x):
    x1, x2 = x["x1"], x["x2"]
    return (1 - x1) ** 2 + 100 * (x2 - x1 ** 2) ** 2, {"cut": x1 - 0.5}, {}


# ---------------------------------------------------------------------------
# Known optima
# ---------------------------------------------------------------------------

def test_branin_interior_optimum():
    result = minimize(branin, BRANIN, INITIAL, BUDGET, SEED)
    best = result.best
    assert len(result.evaluations) == BUDGET
    assert best.feasible
    assert best.objective == pytest.approx(BRANIN_MINIMUM, abs=0.005)
    assert best.x["x1"] == pytest.approx(BRANIN_AT[0], abs=0.05)
    assert best.x["x2"] == pytest.approx(BRANIN_AT[1], abs=0.05)


def test_rosenbrock_optimum_on_the_cut():
    result = minimize(rosenbrock, ROSENBROCK, INITIAL, BUDGET, SEED)
    best = result.best
    assert best.feasible
    assert best.objective == pytest.approx(ROSENBROCK_MINIMUM, abs=0.03)
    assert best.x["x1"] == pytest.approx(ROSENBROCK_AT[0], abs=0.02)
    assert best.x["x2"] == pytest.approx(ROSENBROCK_AT[1], abs=0.03)
    assert best.constraints["cut"] > -0.02


def test_same_seed_same_path():
    first = minimize(rosenbrock, ROSENBROCK, INITIAL, 12, SEED)
    second = minimize(rosenbrock, ROSENBROCK, INITIAL, 12, SEED)
    assert [e.x for e in first.evaluations] == [e.x for e in second.evaluations]


def test_start_point_is_evaluated_first():
    start = {"x1": 0.0, "x2": 1.0}
    result = minimize(rosenbrock, ROSENBROCK, INITIAL, INITIAL, SEED, start=start)
    assert result.evaluations[0].x == pytest.approx(start)


def test_failed_evaluation_is_kept_and_infeasible():
    def flaky(x):
        if x["x1"] > 1.0:
            raise MeasureError("no decision")
        return rosenbrock(x)

    result = minimize(flaky, ROSENBROCK, INITIAL, 14, SEED)
    failed = [e for e in result.evaluations if e.failure]
    assert failed and all(not e.feasible for e in failed)
    assert result.best.feasible and result.best.x["x1"] <= 0.5


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(1.0, 1.0), (2.0, 1.0), (math.nan, 1.0), (0.0, math.inf),
                                       (-math.inf, 0.0)])
def test_bad_bound_refused(low, high):
    with pytest.raises(ValueError, match="x1"):
        minimize(rosenbrock, [Variable("x1", low, high, ""), ROSENBROCK[1]], INITIAL, BUDGET, SEED)


def test_no_variables_refused():
    with pytest.raises(ValueError, match="no variables"):
        minimize(rosenbrock, [], INITIAL, BUDGET, SEED)


def test_budget_below_initial_design_refused():
    with pytest.raises(ValueError, match="below the initial design"):
        minimize(rosenbrock, ROSENBROCK, INITIAL, INITIAL - 1, SEED)


@pytest.mark.parametrize("initial, budget", [(1, 10), (8.0, 30), (8, 30.5)])
def test_bad_counts_refused(initial, budget):
    with pytest.raises(ValueError):
        minimize(rosenbrock, ROSENBROCK, initial, budget, SEED)


def test_start_outside_bounds_refused():
    with pytest.raises(ValueError, match="outside"):
        minimize(rosenbrock, ROSENBROCK, INITIAL, BUDGET, SEED, start={"x1": 2.0, "x2": 0.0})
