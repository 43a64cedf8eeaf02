# ---------------------------------------------------------------------------
# sizing.py  Gaussian-process sizing loop with constraints
# ---------------------------------------------------------------------------
"""Constrained Bayesian sizing, after the constraint-augmented sizing of
"AMSnet-KG: A Netlist Dataset for LLM-based AMS Circuit Auto-Design Using
Knowledge Graph RAG" (section 4.2, Algorithm 1, with the Gaussian process
and expected improvement of its appendix A).

Every symmetric pair of devices is one variable, so the search space has
one dimension per pair rather than per device. The loop minimises an
objective f(x) subject to constraints g_j(x) <= 0. A seeded Latin
hypercube gives the initial design. After it, every figure (objective and
each constraint) has its own Gaussian process, and the next point
maximises the expected improvement over the best feasible point times the
probability that every constraint holds. Until a feasible point is seen,
the next point maximises that probability alone.

The budget counts evaluations, never seconds, and the seed fixes every
draw, so a run repeats exactly for a deterministic evaluation.

python3 -m ratcol.sizing runs the loop on the sense amplifier (see
ratcol.amplifier) and writes its record.
"""

import argparse
import math
import os
import sys
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

# one BLAS thread, as every simulation gets one core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.stats import norm, qmc
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from ratcol import MeasureError

CANDIDATES = 4000
LOCAL_CANDIDATES = 1000
LOCAL_SPREAD = 0.05
DUPLICATE_DISTANCE = 1e-3
RESTARTS = 3


@dataclass(frozen=True)
class Variable:
    """One sized quantity, shared by every device of a symmetric group."""

    name: str
    low: float
    high: float
    unit: str = "um"
    devices: tuple = ()


@dataclass
class Evaluation:
    index: int
    x: dict
    objective: float = math.nan
    constraints: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    phase: str = "initial"
    failure: str = ""

    @property
    def feasible(self):
        return not self.failure and all(value <= 0 for value in self.constraints.values())


@dataclass
class Result:
    variables: list
    evaluations: list
    seed: int
    initial: int
    budget: int

    @property
    def best(self):
        """The feasible evaluation with the lowest objective, or None."""
        feasible = [e for e in self.evaluations if e.feasible]
        return min(feasible, key=lambda e: e.objective) if feasible else None


# ---------------------------------------------------------------------------
# Checks on the problem
# ---------------------------------------------------------------------------

def check_variables(variables):
    if not variables:
        raise ValueError("no variables to size")
    names = [v.name for v in variables]
    if len(set(names)) != len(names):
        raise ValueError(f"variable names repeat: {names}")
    for v in variables:
        for bound in (v.low, v.high):
            if not isinstance(bound, (int, float)) or not math.isfinite(bound):
                raise ValueError(f"{v.name}: bound {bound!r} is not a finite number")
        if v.low >= v.high:
            raise ValueError(f"{v.name}: empty range, low {v.low} is not below high {v.high}")


def check_budget(initial, budget):
    for name, count in (("initial design", initial), ("budget", budget)):
        if not isinstance(count, int) or isinstance(count, bool):
            raise ValueError(f"{name} must be a whole number of evaluations, got {count!r}")
    if initial < 2:
        raise ValueError(f"initial design of {initial} evaluations is too small to fit a process (2 or more)")
    if budget < initial:
        raise ValueError(f"budget of {budget} evaluations is below the initial design of {initial}")


# ---------------------------------------------------------------------------
# Surrogate and acquisition
# ---------------------------------------------------------------------------

def fit(points, values, seed):
    """A Gaussian process on the unit cube; values are standardised inside."""
    dimensions = points.shape[1]
    kernel = (ConstantKernel(1.0, (1e-3, 1e3))
              * Matern(length_scale=np.full(dimensions, 0.3), length_scale_bounds=(1e-2, 1e1), nu=2.5)
              + WhiteKernel(1e-6, (1e-10, 1e-2)))
    process = GaussianProcessRegressor(kernel=kernel, normalize_y=True, n_restarts_optimizer=RESTARTS,
                                       random_state=seed)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        process.fit(points, values)
    return process


def predict(process, points):
    mean, deviation = process.predict(points, return_std=True)
    return mean, np.maximum(deviation, 1e-12)


def expected_improvement(mean, deviation, best):
    """E[max(0, best - f)] for minimisation."""
    gain = best - mean
    z = gain / deviation
    return gain * norm.cdf(z) + deviation * norm.pdf(z)


def feasibility(processes, points):
    """Probability that every constraint is at or below zero."""
    probability = np.ones(len(points))
    for process in processes:
        mean, deviation = predict(process, points)
        probability *= norm.cdf(-mean / deviation)
    return probability


def candidates(rng, dimensions, centres):
    """Uniform points over the cube and a cloud around the best points."""
    spread = [rng.random((CANDIDATES, dimensions))]
    for centre in centres:
        cloud = centre + LOCAL_SPREAD * rng.standard_normal((LOCAL_CANDIDATES, dimensions))
        spread.append(np.clip(cloud, 0.0, 1.0))
    return np.vstack(spread)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def scale(variables, unit_point):
    return {v.name: v.low + (v.high - v.low) * float(u) for v, u in zip(variables, unit_point)}


def unit(variables, x):
    return np.array([(x[v.name] - v.low) / (v.high - v.low) for v in variables])


def minimize(evaluate, variables, initial, budget, seed=1, start=None, log=None):
    """Constrained minimisation of evaluate(x) -> (objective, {constraint: g}, figures).

    start, if given, is a point (a dict) evaluated first as part of the
    initial design, such as the present sizes. An evaluation that raises
    MeasureError is kept in the record as failed and counts as infeasible.
    """
    check_variables(variables)
    check_budget(initial, budget)
    dimensions = len(variables)
    rng = np.random.default_rng(seed)

    design = qmc.LatinHypercube(d=dimensions, seed=seed).random(initial)
    if start is not None:
        for v in variables:
            if not v.low <= start[v.name] <= v.high:
                raise ValueError(f"{v.name}: start {start[v.name]} lies outside {v.low} to {v.high}")
        design[0] = unit(variables, start)

    evaluations = []

    def run(unit_point, phase):
        x = scale(variables, unit_point)
        record = Evaluation(index=len(evaluations), x=x, phase=phase)
        try:
            objective, constraints, figures = evaluate(x)
        except MeasureError as error:
            record.failure = str(error)
        else:
            record.objective = float(objective)
            record.constraints = {name: float(value) for name, value in constraints.items()}
            record.figures = dict(figures)
            if not math.isfinite(record.objective) or not all(map(math.isfinite, record.constraints.values())):
                record.failure = "objective or constraint not finite"
        evaluations.append(record)
        if log:
            log(record)

    for point in design:
        run(point, "initial")

    while len(evaluations) < budget:
        run(next_point(variables, evaluations, rng, seed), "acquired")

    return Result(variables, evaluations, seed, initial, budget)


def next_point(variables, evaluations, rng, seed):
    good = [e for e in evaluations if not e.failure]
    if len(good) < 2:
        raise MeasureError(f"only {len(good)} of {len(evaluations)} evaluations succeeded, too few to fit")
    points = np.array([unit(variables, e.x) for e in good])
    names = sorted(good[0].constraints)

    # A failed point is given the worst constraint value seen, so the
    # constraint models steer away from it without a made-up objective.
    failed = np.array([unit(variables, e.x) for e in evaluations if e.failure]).reshape(-1, len(variables))
    constraint_models = []
    for name in names:
        values = np.array([e.constraints[name] for e in good])
        if len(failed):
            points_all = np.vstack([points, failed])
            values = np.concatenate([values, np.full(len(failed), max(values.max(), 1.0))])
        else:
            points_all = points
        constraint_models.append(fit(points_all, values, seed))
    objective_model = fit(points, np.array([e.objective for e in good]), seed)

    feasible = [e for e in good if e.feasible]
    ranked = sorted(feasible or good, key=lambda e: e.objective if feasible else
                    max(e.constraints.values()))
    centres = [unit(variables, e.x) for e in ranked[:3]]
    pool = candidates(rng, len(variables), centres)

    probability = feasibility(constraint_models, pool)
    if feasible:
        mean, deviation = predict(objective_model, pool)
        score = expected_improvement(mean, deviation, ranked[0].objective) * probability
    else:
        score = probability

    # never repeat a point already simulated
    seen = np.array([unit(variables, e.x) for e in evaluations])
    distance = np.min(np.linalg.norm(pool[:, None, :] - seen[None, :, :], axis=2), axis=1)
    score = np.where(distance < DUPLICATE_DISTANCE, -np.inf, score)
    return pool[int(np.argmax(score))]


# ---------------------------------------------------------------------------
# Amplifier run and its record
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ratcol.sizing",
                                     description="Size the sense amplifier and write the record.")
    parser.add_argument("--initial", type=int, default=10)
    parser.add_argument("--budget", type=int, default=36)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--record", default="doc/sizing_record.txt")
    parser.add_argument("--work", default="build/sizing")
    options = parser.parse_args(arguments)

    from ratcol import amplifier

    command = "python3 -m ratcol.sizing " + " ".join(arguments if arguments is not None else sys.argv[1:])
    started = time.process_time()
    problem = amplifier.Problem(Path(options.work))
    try:
        result = minimize(problem.evaluate, amplifier.VARIABLES, options.initial, options.budget,
                          options.seed, start=problem.present, log=problem.log)
    finally:
        problem.close()
    cpu = time.process_time() - started + problem.child_cpu()
    Path(options.record).write_text(amplifier.record(result, problem.present, command.strip(), cpu))
    print(f"record written to {options.record}, {cpu / 60:.1f} CPU minutes")
    if result.best is None:
        print("no feasible point found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
