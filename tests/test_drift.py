# ---------------------------------------------------------------------------
# test_drift.py  trimmed offset read across supply and temperature
# ---------------------------------------------------------------------------
from contextlib import contextmanager

import pytest

from ratcol.drift import SUPPLIES, TEMPERATURES, TRIM_POINT, measure, point_name
from ratcol.offset import Bench
from ratcol.search import LinearAmplifier
from test_offset import FakeSession


def bench(offset_mv, unit_mv):
    return Bench(FakeSession(LinearAmplifier(offset_mv, unit_mv)))


def scaled(offset_mv, unit_mv, worst):
    """Points whose unit scales with the supply, one point (worst) scaled furthest."""
    opened = []

    @contextmanager
    def point(supply, temp):
        scale = 1.5 if (supply, temp) == worst else supply / TRIM_POINT[0]
        opened.append((supply, temp))
        yield bench(offset_mv, unit_mv * scale)
    return point, opened


def test_point_names():
    assert point_name(1.62, -40.0) == "162v_m40c"
    assert point_name(1.98, 85.0) == "198v_85c"
    assert point_name(1.8, 27.0) == "180v_27c"


def test_every_point_is_read_once_and_the_trim_point_not_reopened():
    point, opened = scaled(-20.0, 1.5, (1.98, 85.0))
    figures = measure(bench(-20.0, 1.5), point)
    assert len(opened) == len(SUPPLIES) * len(TEMPERATURES) - 1
    assert TRIM_POINT not in opened
    assert figures[f"offset_{point_name(*TRIM_POINT)}_mv"] == pytest.approx(
        measure(bench(-20.0, 1.5), scaled(-20.0, 1.5, None)[0])[f"offset_{point_name(*TRIM_POINT)}_mv"])


@pytest.mark.parametrize("worst", [(1.62, -40.0), (1.98, 85.0)])
def test_largest_drift_found_wherever_it_lies(worst):
    point, _ = scaled(-30.0, 1.5, worst)
    figures = measure(bench(-30.0, 1.5), point)
    offsets = {name: abs(value) for name, value in figures.items() if name.startswith("offset_")}
    assert figures["drift_max_mv"] == max(offsets.values())
    assert max(offsets, key=offsets.get) == f"offset_{point_name(*worst)}_mv"
    # a half-again step on 30 mV of trimmed offset leaves about 15 mV
    assert 12.0 <= figures["drift_max_mv"] <= 18.0


def test_no_offset_leaves_only_rounding():
    point, _ = scaled(0.0, 1.5, (1.98, 85.0))
    figures = measure(bench(0.0, 1.5), point)
    assert figures["drift_max_mv"] <= 3.0
