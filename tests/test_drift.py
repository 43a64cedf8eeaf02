# ---------------------------------------------------------------------------
# test_drift.py  trimmed offset read across supply and temperature
# ---------------------------------------------------------------------------
from contextlib import contextmanager

import pytest

from ratcol import MeasureError
from ratcol.drift import SUPPLIES, TEMPERATURES, TRIM_POINT, measure, point_name, read_samples, record, rule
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


# ---------------------------------------------------------------------------
# Recalibration rule
# ---------------------------------------------------------------------------
def sample_figures(offset):
    return {f"offset_{point_name(supply, temp)}_mv": offset(supply, temp)
            for supply in SUPPLIES for temp in TEMPERATURES}


def test_rule_holds_the_moves_within_the_limit():
    # 0.1 mV per degree from 27 C, supply irrelevant: 4 mV at -13 C and 67 C
    samples = [sample_figures(lambda supply, temp: 0.1 * (temp - 27.0)),
               sample_figures(lambda supply, temp: -0.05 * (temp - 27.0))]
    worst, holds = rule(samples)
    assert worst[1.8, 85.0] == pytest.approx(5.8)
    assert {temp for supply, temp in holds if supply == 1.62} == {10.0, 27.0, 45.0, 65.0}
    assert record(samples).count("temperature 10 C to 65 C") == len(SUPPLIES)


def test_rule_in_either_order_of_samples():
    first = sample_figures(lambda supply, temp: 3.0 if (supply, temp) == (1.98, -40.0) else 1.0)
    second = sample_figures(lambda supply, temp: 6.0 if (supply, temp) == (1.98, -15.0) else 1.0)
    for samples in ([first, second], [second, first]):
        worst, holds = rule(samples)
        assert worst[1.98, -15.0] == 6.0 and worst[1.98, -40.0] == 3.0
        # -40 C lies beyond the failing -15 C, so it does not hold either
        assert (1.98, -40.0) not in holds and (1.98, -15.0) not in holds and (1.98, 10.0) in holds


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no sample folder"):
        read_samples(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text("code = 12\noffset_162v_m40c_mv = 1.0\n")
    with pytest.raises(MeasureError, match="no offset_"):
        read_samples(tmp_path)
