# ---------------------------------------------------------------------------
# test_stimulus.py  plans and sources of the macro benches
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.rawfile import Waves
from ratcol.stimulus import (BENCHES, GUARD_STEP_NS, INPUT_NETS, RAMP_NS, build_plan, deck, guard_times, guard_window,
                             input_change, levels, plan_text, read_plan)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot", "ff_hot_low")
SENSE_NS = [0.6]                       # calibration CLK to SAE of a timed plan


def timed(bench, corner="tt", vdd=1.8):
    return build_plan(bench, corner, vdd, SENSE_NS)


def operations(plan, op):
    return [cycle for cycle in plan["cycles"] if cycle["op"] == op]


def cell(address, data, pair):
    """Stored value of bitline pair `pair` in the row of `address`, if the word lives there."""
    bit, select = divmod(pair, 2)
    return (data >> bit) & 1 if select == address & 1 else None


def sources(text):
    """Net name to list of (time ns, level) breakpoints, parsed from a generated deck."""
    result = {}
    for match in re.finditer(r"^V(\w+)_src \1_src 0 PWL\(\n((?:\+ .*\n)+)", text, re.M):
        body = match.group(2).replace("+", " ").replace(")", " ").split()
        points = []
        for time, value in zip(body[0::2], body[1::2]):
            points.append((float(time.rstrip("n")), {"0": 0, "{vdd}": 1}[value]))
        result[match.group(1)] = points
    return result


def edges(points):
    """(50 % time, new level, 0-100 % ramp) of each change between breakpoints."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(((t0 + t1) / 2, v1, t1 - t0))
    return found


def section(plan, name, op=None):
    return [cycle for cycle in plan["cycles"] if cycle["section"] == name and op in (None, cycle["op"])]


# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------
def test_checkerboard_is_physical():
    writes = section(build_plan("macro"), "checkerboard", "write")
    assert [cycle["addr"] for cycle in writes] == list(range(16))
    assert [cycle["data"] for cycle in writes[:4]] == [0x0000, 0xFFFF, 0xFFFF, 0x0000]
    for cycle in writes:
        row = cycle["addr"] >> 1
        for pair in range(32):
            value = cell(cycle["addr"], cycle["data"], pair)
            if value is not None:
                assert value == (row + pair) % 2


def test_reads_follow_writes():
    plans = [(build_plan("macro", "ss_cold"), name) for name in ("checkerboard", "inverse", "walking")]
    plans += [(build_plan(bench), "checkerboard") for bench in ("calce", "late", "flop")]
    for plan, name in plans:
        writes, reads = section(plan, name, "write"), section(plan, name, "read")
        assert len(writes) == len(reads) == 16
        assert writes[-1]["index"] < reads[0]["index"]
        assert [cycle["addr"] for cycle in reads] == list(range(16))
        assert [cycle["expect"] for cycle in reads] == [cycle["data"] for cycle in writes]


def test_sections_in_order():
    for corner, names in (("tt", ["checkerboard", "inverse", "walking", "power"]),
                          ("sf_hot", ["checkerboard", "inverse", "walking"])):
        plan = build_plan("macro", corner)
        found = [cycle["section"] for cycle in plan["cycles"] if cycle["section"]]
        assert list(dict.fromkeys(found)) == names
        indices = [cycle["index"] for cycle in plan["cycles"] if cycle["section"]]
        assert indices == list(range(indices[0], indices[0] + len(indices)))
        assert all(cycle["op"] in ("read", "write") for cycle in plan["cycles"] if cycle["section"])
        assert plan["cycles"][-1]["op"] == "idle"


def test_unknown_bench_fails():
    with pytest.raises(MeasureError, match="unknown bench"):
        build_plan("checkerboard")


def test_any_corner_name_plans():
    plan = timed("macro", "ff_hot_low", 1.62)
    assert plan["corner"] == "ff_hot_low" and "power_start_ns" not in plan
    assert plan["guard_window_ns"] == [0.36, 1.26]


def test_inverse_and_walking_words():
    plan = build_plan("macro")
    checkerboard = [cycle["data"] for cycle in section(plan, "checkerboard", "write")]
    inverse = [cycle["data"] for cycle in section(plan, "inverse", "write")]
    walking = [cycle["data"] for cycle in section(plan, "walking", "write")]
    assert [word ^ 0xFFFF for word in checkerboard] == inverse
    assert walking == [1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024, 2048, 4096, 8192, 16384, 32768]


def test_calibration_inputs():
    quiet, busy = build_plan("macro"), build_plan("calce")
    calibration = operations(busy, "cal")
    assert len(calibration) == 17
    assert all(cycle["ce"] == 1 for cycle in calibration)
    assert [cycle["we"] for cycle in calibration] == [1, 0] * 8 + [1]
    assert all(cycle["ce"] == cycle["we"] == 0 for cycle in operations(quiet, "cal"))
    first = [cycle for cycle in quiet["cycles"] if cycle["op"] in ("write", "read")][0]
    assert all(cycle["ce"] == cycle["we"] == cycle["addr"] == cycle["data"] == 0
               for cycle in quiet["cycles"] if cycle["index"] < first["index"])


def test_reads_that_move_every_bit():
    plan = build_plan("macro")
    reads = operations(plan, "read")
    moving = [cycle for previous, cycle in zip(reads, reads[1:]) if previous["expect"] ^ cycle["expect"] == 0xFFFF]
    checkerboard = [cycle for cycle in moving if cycle["section"] == "checkerboard"]
    assert len(checkerboard) == 8
    assert {cycle["expect"] for cycle in checkerboard} == {0x0000, 0xFFFF}


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
def test_reset_and_first_operation():
    plan = build_plan("macro")
    assert plan["reset_release_ns"] == 20.0
    first = next(cycle for cycle in plan["cycles"] if cycle["op"] != "idle" and cycle["op"] != "cal")
    after_release = [cycle for cycle in plan["cycles"] if plan["reset_release_ns"] < cycle["rise_ns"]]
    assert after_release.index(first) + 1 == 22
    assert first["rise_ns"] == 235.0


def test_setup_and_hold_alternate():
    for bench in BENCHES:
        if bench in ("late", "flop"):
            continue
        plan = build_plan(bench, "tt", 1.8)
        for previous, cycle in zip(plan["cycles"], plan["cycles"][1:]):
            if cycle["index"] % 2 == 0:
                assert cycle["limit"] == "hold"
                assert cycle["input_change_ns"] == pytest.approx(previous["rise_ns"] + 0.3)
            else:
                assert cycle["limit"] == "setup"
                assert cycle["input_change_ns"] == pytest.approx(cycle["rise_ns"] - 1.0)
        limits = [cycle["limit"] for cycle in plan["cycles"] if cycle["op"] in ("write", "read")]
        assert "setup" in limits and "hold" in limits


def test_late_inputs_precede_the_falling_edge():
    plan = build_plan("late")
    for previous, cycle in zip(plan["cycles"], plan["cycles"][1:]):
        assert cycle["limit"] == "late"
        assert cycle["input_change_ns"] == pytest.approx(previous["rise_ns"] + 4.9)
    assert [c["expect"] for c in plan["cycles"]] == [c["expect"] for c in build_plan("calce")["cycles"]]


def test_flop_inputs_follow_the_rising_edge():
    plan = build_plan("flop")
    for previous, cycle in zip(plan["cycles"], plan["cycles"][1:]):
        assert cycle["limit"] == "flop"
        assert cycle["input_change_ns"] == pytest.approx(previous["rise_ns"] + 0.2)
    assert [c["expect"] for c in plan["cycles"]] == [c["expect"] for c in build_plan("calce")["cycles"]]


def test_unknown_input_timing_fails():
    with pytest.raises(MeasureError, match="unknown input timing"):
        input_change(5, "early")


def test_sources_match_plan():
    plan = timed("macro", "fs_cold", 1.62)
    text = deck(plan)
    points = sources(text)
    assert sorted(points) == sorted(INPUT_NETS)
    assert re.search(r"^Rclk_src clk_src clk 50$", text, re.M)
    assert re.search(r"^Rd7_src d7_src d7 200$", text, re.M)
    assert f".param tstop={plan['tstop_ns']:g}e-9" in text

    clock = edges(points["clk"])
    assert [time for time, value, _ in clock if value == 1] == [cycle["rise_ns"] for cycle in plan["cycles"]]
    assert all(ramp * 0.8 == pytest.approx(0.1) for _, _, ramp in clock)
    assert edges(points["rst_n"]) == [(20.0, 1, RAMP_NS)]

    changes = {cycle["input_change_ns"]: n for n, cycle in enumerate(plan["cycles"])}
    for net in INPUT_NETS[2:]:
        wanted = levels(plan, net)
        assert points[net][0][1] == wanted[0]
        for time, value, _ in edges(points[net]):
            assert time in changes
            assert value == wanted[changes[time]] != wanted[changes[time] - 1]
        assert len(edges(points[net])) == sum(a != b for a, b in zip(wanted, wanted[1:]))


def test_power_window():
    plan = build_plan("macro", "tt")
    start, stop = plan["power_start_ns"], plan["power_stop_ns"]
    inside = [cycle for cycle in plan["cycles"] if start <= cycle["rise_ns"] < stop]
    assert stop - start == 16 * plan["period_ns"]
    assert all(cycle["section"] == "power" for cycle in inside)
    assert [cycle["op"] for cycle in inside] == ["write", "read"] * 8
    addresses = [cycle["addr"] for cycle in inside]
    assert addresses[0::2] == addresses[1::2]
    assert len(set(addresses)) == 8
    assert [cycle["expect"] for cycle in inside if cycle["op"] == "read"] == [0xA5C3, 0x5A3C] * 4
    assert [cycle["data"] for cycle in inside if cycle["op"] == "write"] == [0xA5C3, 0x5A3C] * 4
    assert stop in [cycle["rise_ns"] for cycle in plan["cycles"]]
    for corner in CORNERS:
        assert ("power_start_ns" in build_plan("macro", corner)) == (corner == "tt")


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_plan_round_trip(tmp_path):
    plan = build_plan("macro", "ss_hot")
    path = tmp_path / "macro.json"
    path.write_text(plan_text(plan))
    assert read_plan(path) == plan


def test_broken_plans_fail(tmp_path):
    path = tmp_path / "plan.json"
    with pytest.raises(MeasureError, match="plan missing"):
        read_plan(path)
    path.write_text(plan_text(build_plan("macro"))[:500])
    with pytest.raises(MeasureError, match="unreadable"):
        read_plan(path)
    path.write_text('{"bench": "macro"}')
    with pytest.raises(MeasureError, match="lacks"):
        read_plan(path)


def test_sources_follow_supply(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to parse the generated sources"
    (tmp_path / "stim").mkdir()
    (tmp_path / "stim" / "macro.sp").write_text(deck(timed("macro")))
    shutil.copy(CASES / "stimulus_supply.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "stimulus_supply.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    waves = Waves(tmp_path / "supply.raw")
    time, clock, reset = waves.time * 1e9, waves["clk"], waves["rst_n"]
    assert clock[(time > 7) & (time < 9)].min() == pytest.approx(1.62, abs=0.01)
    assert clock[(time > 11) & (time < 14)].max() == pytest.approx(0.0, abs=0.01)
    assert reset[time < 19].max() == pytest.approx(0.0, abs=0.01)
    assert reset[(time > 21) & (time < 40)].min() == pytest.approx(1.62, abs=0.01)


# ---------------------------------------------------------------------------
# Step guard
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sense, window", [([0.6], [0.36, 1.26]), ([0.3], [0.18, 0.63]), ([0.9], [0.54, 1.89]),
                                           ([0.6, 0.9], [0.36, 1.89]), ([0.9, 0.6], [0.36, 1.89])])
def test_guard_window_follows_the_timing(sense, window):
    assert guard_window(sense) == window


@pytest.mark.parametrize("sense", [[0.0], [-0.6], [float("nan")], [float("inf")], ["0.6"], [0.6, None]])
def test_guard_window_needs_positive_times(sense):
    with pytest.raises(MeasureError, match="not a positive time"):
        guard_window(sense)


def test_untimed_plan_has_no_deck():
    plan = build_plan("macro", "ff_hot_low", 1.62)
    assert plan["guard_window_ns"] is None
    with pytest.raises(MeasureError, match="ff_hot_low was not timed"):
        deck(plan)


@pytest.mark.parametrize("sense", [0.6, 0.9])
def test_step_guard_covers_calibration_alone(sense):
    plan = build_plan("macro", "ss_cold", 1.62, [sense])
    start, stop = guard_window([sense])
    times = guard_times(plan)
    calibration = operations(plan, "cal")
    per_cycle = len(times) // len(calibration)
    assert len(times) == len(calibration) * per_cycle
    first, last = calibration[0]["rise_ns"], calibration[-1]["rise_ns"]
    assert times[0] == pytest.approx(first + start)
    assert times[1] - times[0] == pytest.approx(GUARD_STEP_NS)
    # the window's end is covered, by less than one step beyond it
    assert first + stop - 1e-6 <= times[per_cycle - 1] < first + stop + GUARD_STEP_NS
    assert last + stop - 1e-6 <= times[-1] < last + stop + GUARD_STEP_NS
    assert "Vstep_guard step_guard 0 PWL(" in deck(plan)


def test_unguarded_plan_has_no_guard():
    for plan in (build_plan("mismatch_unguarded"), timed("mismatch_unguarded")):
        assert plan["guard_window_ns"] == [] and guard_times(plan) == []
        assert "Vstep_guard step_guard 0 PWL(\n+ 0 0\n+ )" in deck(plan)
    assert guard_times(timed("mismatch"))


# ---------------------------------------------------------------------------
# Recalibration
# ---------------------------------------------------------------------------
def test_recalibration_plan():
    plan = timed("recal")
    ops = [cycle["op"] for cycle in plan["cycles"]]
    cut = ops.index("write_reset")
    cycle = plan["cycles"][cut]
    assert (cycle["addr"], cycle["data"]) == (15, 0x0000)
    assert [c["data"] for c in plan["cycles"] if c["op"] == "write" and c["addr"] == 15] == [0xFFFF]
    assert ops[cut + 1:cut + 3] == ["reset", "reset"] and ops[cut + 3:cut + 20] == ["cal"] * 17
    assert plan["reset_edges_ns"] == [[20.0, 1], [cycle["rise_ns"] + 1.0, 0], [cycle["rise_ns"] + 25.0, 1]]
    assert plan["supply_step"] == [cycle["rise_ns"] + 10.0, 10.0, 1.62]
    reads = operations(plan, "read")
    assert [(c["addr"], c["expect"]) for c in reads] == [(a, 0xFFFF if ((a >> 1) + (a & 1)) % 2 else 0)
                                                          for a in range(16)]
    assert all(c["section"] == "recal" for c in plan["cycles"] if c["op"] in ("read", "write", "write_reset"))
    points = sources(deck(plan))
    assert [(time, value) for time, value, _ in edges(points["rst_n"])] == [(20.0, 1), (cycle["rise_ns"] + 1.0, 0),
                                                                          (cycle["rise_ns"] + 25.0, 1)]
    assert f".param supply_at={cycle['rise_ns'] + 10:g}e-9 supply_ramp=10e-9 supply_to=1.62" in deck(plan)
    assert "supply_to={vdd}" in deck(timed("macro"))


@pytest.mark.parametrize("vdd, other", [(1.8, 1.62), (1.98, 1.62), (1.62, 1.98), (1.7, 1.98)])
def test_recalibration_moves_to_the_far_supply(vdd, other):
    assert build_plan("recal", "tt", vdd)["supply_step"][2] == other


def test_recalibration_needs_the_supply():
    with pytest.raises(MeasureError, match="needs its own supply"):
        build_plan("recal", "tt")
    assert build_plan("macro", "tt")["supply_step"] == []


def test_recalibration_guard_spans_both_supplies():
    assert build_plan("recal", "tt", 1.8, [0.6, 0.8])["guard_window_ns"] == [0.36, 1.68]
    assert build_plan("recal", "tt", 1.8, [0.8, 0.6])["guard_window_ns"] == [0.36, 1.68]
