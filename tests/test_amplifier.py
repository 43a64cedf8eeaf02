# ---------------------------------------------------------------------------
# test_amplifier.py  sizing copy of the amplifier and its figures
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.amplifier import (RANGE_MARGIN_MV, RANGE_MIN_MV, VARIABLES, constraints, header, logical_lines,
                              outcome, parametrised, present_sizes)
from ratcol.sizing import Evaluation

NETLIST = (Path(__file__).parent / "cases" / "sa_first_cut.spice").read_text()
FIRST_CUT = {"w_input": 8.0, "w_latch_n": 1.5, "w_latch_p": 1.0, "w_reset": 0.5, "w_tail": 3.0, "l_unit": 0.6}


def device_line(text, name):
    for line in logical_lines(text):
        if line.startswith(f"X{name} "):
            return line
    raise AssertionError(f"{name} not found")


def evaluate(expression, **values):
    for name, number in values.items():
        expression = expression.replace(name, repr(number))
    return eval(expression, {"int": int})


# ---------------------------------------------------------------------------
# Netlist copy
# ---------------------------------------------------------------------------

def test_present_sizes_of_the_first_cut():
    assert present_sizes(NETLIST) == pytest.approx(FIRST_CUT)


def test_every_tied_device_takes_its_parameter():
    text = parametrised(NETLIST)
    for v in VARIABLES:
        key = "L" if v.name == "l_unit" else "W"
        for name in v.devices:
            assert f" {key}={{sz_{v.name}}}" in device_line(text, name)


@pytest.mark.parametrize("width", [2.0, 6.0, 9.5])
def test_junctions_follow_the_width(width):
    # schgen's rule for 4 fingers: drains on 2 inner strips, sources on 3
    line = device_line(parametrised(NETLIST), "M_INB")
    fields = dict(re.findall(r"(\w+)=\{([^}]*)\}", line))
    finger = width / 4
    assert evaluate(fields["ad"], sz_w_input=width) == pytest.approx(2 * finger * 0.29)
    assert evaluate(fields["as"], sz_w_input=width) == pytest.approx(3 * finger * 0.29)
    assert evaluate(fields["pd"], sz_w_input=width) == pytest.approx(4 * (finger + 0.29))
    assert evaluate(fields["ps"], sz_w_input=width) == pytest.approx(6 * (finger + 0.29))


def test_untouched_devices_stay_as_drawn():
    assert device_line(parametrised(NETLIST), "M_HOLDA") == device_line(NETLIST, "M_HOLDA")


def test_untied_pair_refused():
    broken = NETLIST.replace("XM_INB XB DLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.0",
                             "XM_INB XB DLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.0")
    assert broken != NETLIST
    with pytest.raises(MeasureError, match="not tied"):
        present_sizes(broken)


def test_missing_device_refused():
    broken = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XM_LPB"))
    with pytest.raises(MeasureError, match="M_LPB"):
        parametrised(broken)


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}


def test_header_sets_corner_and_mismatch():
    nominal, sample = header(CORNER), header(CORNER, seed=7)
    assert ".param MC_MM_SWITCH=0" in nominal and ".param MC_MM_SWITCH=1" in sample
    assert ".option seed=7" in sample
    assert ".temp -40" in nominal and ".param vdd=1.62" in nominal
    assert "parameters_fet_ss.spice" in nominal and "res_high__cap_high.spice" in nominal


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

GOOD = {"step_spread": 0.2, "range_ss_cold_mv": 60.0, "range_sf_hot_mv": 50.0, "range_tt_mv": 70.0,
        "untrimmed_mv": 25.0, "trimmed_mv": 2.0, "regen_ss_cold_ps": 250.0, "regen_sf_hot_ps": 150.0}


def test_good_point_meets_every_constraint():
    assert all(value <= 0 for value in constraints(GOOD).values())


@pytest.mark.parametrize("figure, bad, constraint", [
    ("range_sf_hot_mv", RANGE_MIN_MV + RANGE_MARGIN_MV - 0.5, "range_sf_hot"),
    ("range_ss_cold_mv", 42.0, "range_ss_cold"),
    ("untrimmed_mv", 40.0, "covers_untrimmed"),
    ("trimmed_mv", 4.0, "trimmed"),
    ("regen_ss_cold_ps", 500.0, "regen_ss_cold"),
])
def test_each_constraint_catches_its_figure(figure, bad, constraint):
    violated = constraints(dict(GOOD, **{figure: bad}))
    assert violated[constraint] > 0
    assert [name for name, value in violated.items() if value > 0] == [constraint]


# ---------------------------------------------------------------------------
# Outcome
# ---------------------------------------------------------------------------

def point(index, objective, **changes):
    figures = dict(GOOD, **changes)
    return Evaluation(index, {}, objective, constraints(figures), figures)


def test_clear_gain_adopted():
    text = "\n".join(outcome(point(0, 1.6), point(9, 1.2)))
    assert "clear gain: the best point's sizes replace" in text


def test_small_gain_keeps_present_sizes():
    text = "\n".join(outcome(point(0, 1.6), point(9, 1.55)))
    assert "not a clear gain" in text


def test_eroded_margin_keeps_present_sizes():
    text = "\n".join(outcome(point(0, 1.6), point(9, 1.2, regen_ss_cold_ps=345.0)))
    assert "regen_ss_cold" in text and "not a clear gain" in text
