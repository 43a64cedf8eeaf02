# ---------------------------------------------------------------------------
# test_blocks.py  fit of the model's parameters from block figures
# ---------------------------------------------------------------------------
import math

import pytest

from ratcol import MeasureError
from ratcol.blocks import fit, parse
from ratcol.model import power_edge, vectors

VDD = 1.8
SLOPE = 1800.0          # mV/ns
START = 0.04            # ns after the wordline's 50 % point
T0, TAU = 0.33, 0.025
OFFSET, STEP = -2.0, 8.0


def figures(**changes):
    """Block figures made from known parameters."""
    trim_c0 = -(OFFSET + STEP * (0 - 15.5))
    trim_c31 = -(OFFSET + STEP * (31 - 15.5))
    residual = OFFSET + 0.5 * STEP
    out = {
        "t_clk_ns": 0.29, "t_dec_ns": 0.19, "t_timer_ns": 0.34, "i_cell_ua": 133.0, "written_v": 1e-5,
        "vsup": VDD, "e_col_write_pj": 0.2, "e_ctrl_read_pj": 3.0, "e_ctrl_write_pj": 2.4, "e_ctrl_idle_pj": 1.4,
        "undecided": 0, "offset_c0_mv": trim_c0, "offset_c31_mv": trim_c31,
        "low_c0_mv": trim_c0 - 0.4, "high_c0_mv": trim_c0 + 0.4,
        "low_c31_mv": trim_c31 - 0.4, "high_c31_mv": trim_c31 + 0.4,
    }
    for name, wait in (("rise", 0.10), ("fall", 0.22)):
        out[f"wait_{name}_ns"] = wait
        out[f"split_{name}_mv"] = SLOPE * (wait - START)
    for name, split in (("g0", 10.0), ("g1", 30.0)):
        out[f"wait_{name}_ns"] = 0.22
        out[f"split_{name}_mv"] = split
    for name in ("rise", "g0", "g1"):
        out[f"decide_{name}_ns"] = T0 + TAU * math.log(1000 * VDD / (out[f"split_{name}_mv"] + residual))
    out["decide_fall_ns"] = out["decide_rise_ns"] + 0.005
    for name in ("rise", "fall", "g0", "g1"):
        out[f"out_{name}_ns"] = 0.24
        out[f"c_sae_{name}_ff"] = 12.6
        out[f"e_col_{name}_pj"] = 1.0
    out["out_fall_ns"] = 0.48
    out.update(changes)
    return out


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_split_line_and_capacitance():
    params = fit(figures(), VDD)
    assert params["t_dec_ns"] == pytest.approx(0.19 + START, abs=1e-6)
    assert params["c_dl_ff"] == pytest.approx(1000 * 133.0 / SLOPE, rel=1e-6)


def test_regeneration_fit():
    params = fit(figures(), VDD)
    assert params["tau_ns"] == pytest.approx(TAU, rel=1e-4)
    assert params["t0_ns"] == pytest.approx(T0 + 0.005, abs=1e-6)


def test_trim_step_and_offset():
    params = fit(figures(), VDD)
    assert params["step_mv_0"] == pytest.approx(STEP, rel=1e-6)
    assert params["offset_mv_15"] == pytest.approx(OFFSET, abs=1e-6)


def test_trim_that_does_not_move_still_fits():
    params = fit(figures(offset_c0_mv=1.0, offset_c31_mv=1.2, low_c0_mv=0.6, high_c0_mv=1.4,
                         low_c31_mv=0.8, high_c31_mv=1.6), VDD)
    assert params["step_mv_0"] < 0.1


@pytest.mark.parametrize("rise, fall", [(0.24, 0.48), (0.48, 0.24)])
def test_output_takes_the_slower_direction(rise, fall):
    assert fit(figures(out_rise_ns=rise, out_fall_ns=fall), VDD)["t_out_ns"] == pytest.approx(0.48)


def test_energy_of_sixteen_columns():
    params = fit(figures(), VDD)
    assert params["e_read_pj"] == pytest.approx(3.0 + 16 * 1.0)
    assert params["e_write_pj"] == pytest.approx(2.4 + 16 * 0.2)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    {"t_timer_ns": 5.0},
    {"written_v": 1.7},
    {"undecided": 2},
    {"high_c0_mv": 400.0},
    {"low_c31_mv": -400.0},
    {"split_rise_mv": -3.0},
    {"wait_fall_ns": 0.05},
])
def test_fit_out_of_range_fails(changes):
    with pytest.raises(MeasureError):
        fit(figures(**changes), VDD)


def test_parse_reads_figures():
    assert parse("t_clk_ns = 2.9e-01\nother = 1\n", ["t_clk_ns"]) == {"t_clk_ns": pytest.approx(0.29)}


def test_parse_missing_figure_fails():
    with pytest.raises(MeasureError, match="t_dec_ns"):
        parse("t_clk_ns = 2.9e-01\n", ["t_clk_ns", "t_dec_ns"])


def test_parse_garbled_figure_fails():
    with pytest.raises(MeasureError):
        parse("t_clk_ns = nan(ind)x\n", ["t_clk_ns"])


# ---------------------------------------------------------------------------
# Stimulus for the model
# ---------------------------------------------------------------------------
def plan(**changes):
    cycles = [{"rise_ns": 5.0 + 10.0 * n, "ce": int(n > 2), "we": 0, "addr": n % 16, "data": 0xA5C3}
              for n in range(6)]
    out = {"reset_release_ns": 20.0, "cycles": cycles, "power_start_ns": 45.0}
    out.update(changes)
    return out


def test_vectors_hold_reset_until_release():
    lines = vectors(plan())
    assert [line[0] for line in lines] == [0, 0, 1, 1, 1, 1]
    assert lines[4] == (1, 1, 0, 4, 0xA5C3)


def test_vectors_off_the_clock_fail():
    bad = plan()
    bad["cycles"][3]["rise_ns"] = 36.0
    with pytest.raises(MeasureError):
        vectors(bad)


def test_power_edge():
    assert power_edge(plan()) == 4
    assert power_edge({"cycles": []}) is None
