# ---------------------------------------------------------------------------
# test_crossing.py  trim set at one end of the range, read at the other
# ---------------------------------------------------------------------------
import pytest

from ratcol import MeasureError
from ratcol.crossing import end_header, measure
from ratcol.offset import Bench
from ratcol.search import LinearAmplifier
from test_offset import FakeSession

HEADER = """* tt sample 3
.option seed=3
.temp 27
.param vdd=1.8
"""


def test_header_set_to_an_end():
    text = end_header(HEADER, 1.62, -40.0)
    assert ".temp -40\n" in text
    assert ".param vdd=1.62\n" in text
    assert ".option seed=3\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=1.8\n", ""),
    HEADER + ".temp 85\n",
])
def test_header_without_one_line_each_fails(header):
    with pytest.raises(MeasureError, match="not one each"):
        end_header(header, 1.98, 85.0)


def bench(offset_mv, unit_mv):
    return Bench(FakeSession(LinearAmplifier(offset_mv, unit_mv)))


def test_same_step_at_both_ends_leaves_the_trimmed_offset():
    figures = measure(bench(-20.0, 1.5), bench(-20.0, 1.5))
    assert figures["code_low"] == figures["code_high"]
    assert figures["crossing_mv"] == pytest.approx(figures["trimmed_low_mv"], abs=0.1)
    assert figures["crossing_mv"] <= 1.6


def test_step_that_moves_leaves_a_larger_residual():
    # 30 mV of offset, a code step of 3 mV at the low end and 4 mV at the
    # high end: the ten steps found at one end are worth 40 mV or 22.5 mV at
    # the other, so about 10 mV are left after rounding.
    figures = measure(bench(-30.0, 1.5), bench(-30.0, 2.0))
    assert figures["code_low"] != figures["code_high"]
    assert figures["trimmed_low_mv"] <= 1.6 and figures["trimmed_high_mv"] <= 2.1
    assert 8.0 <= figures["crossing_mv"] <= 14.0
    assert figures["crossing_mv"] == max(figures["low_to_high_mv"], figures["high_to_low_mv"])


def test_worst_direction_is_picked_in_both_orders():
    forward = measure(bench(-30.0, 1.5), bench(-30.0, 2.0))
    backward = measure(bench(-30.0, 2.0), bench(-30.0, 1.5))
    assert forward["low_to_high_mv"] == pytest.approx(backward["high_to_low_mv"])
    assert forward["crossing_mv"] == pytest.approx(backward["crossing_mv"])
