# ---------------------------------------------------------------------------
# test_setuphold.py  setup and hold sweeps and their boundary
# ---------------------------------------------------------------------------
import pytest

from ratcol import MeasureError
from ratcol.setuphold import HOLD_OFFSETS, SETUP_OFFSETS, boundary, results, sweep
from ratcol.short import rise
from ratcol.stimulus import RAMP_NS, pwl


# ---------------------------------------------------------------------------
# Boundary
# ---------------------------------------------------------------------------
def test_boundary_is_last_pass_before_first_failure():
    offsets = [0.8, 0.4, 0.2, 0.1, 0.0]
    assert boundary(offsets, [True, True, True, False, True]) == (0.2, True)
    assert boundary(offsets, [True, False, True, True, True]) == (0.8, True)


def test_boundary_without_failure_is_open():
    assert boundary([0.5, 0.1, -0.2], [True, True, True]) == (-0.2, False)


def test_boundary_refuses_a_failing_safest_offset():
    with pytest.raises(MeasureError, match="already fails"):
        boundary([0.5, 0.1], [False, True])


def test_boundary_refuses_rising_or_mismatched_offsets():
    with pytest.raises(MeasureError, match="fall strictly"):
        boundary([0.1, 0.5], [True, True])
    with pytest.raises(MeasureError, match="offsets against"):
        boundary([0.5, 0.1], [True])


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["a", "aw", "d", "we", "ce"])
def test_every_trial_has_its_change_at_its_offset(name):
    ops, trials, waves = sweep(name)
    nets = {"a": ["a3"], "aw": ["a3", "a2", "a1", "a0"], "d": ["d0"], "we": ["we"], "ce": ["ce"]}[name]
    times = [time for net in nets for time, _ in waves[net][1]]
    assert [trial.offset for trial in trials] == SETUP_OFFSETS + HOLD_OFFSETS
    for trial in trials:
        edge = rise(trial.index)
        expected = edge - trial.offset if trial.side == "setup" else edge + trial.offset
        assert min(abs(time - expected) for time in times) < 1e-9, (trial.side, trial.offset)


@pytest.mark.parametrize("name", ["a", "aw", "d", "we", "ce"])
def test_sweep_waves_are_ordered_and_apart(name):
    _, _, waves = sweep(name)
    for start, changes in waves.values():
        times = [time for time, _ in changes]
        assert times == sorted(times)
        assert all(later - earlier > RAMP_NS for earlier, later in zip(times, times[1:]))
        pwl(start, changes, times[-1] + 10 if times else 10)


def test_address_write_trials_find_the_other_word_in_both_cells():
    ops, trials, _ = sweep("aw")
    for trial in trials:
        op, before = ops[trial.index], ops[trial.index - 1]
        last = max(k for k in range(trial.index) if ops[k].kind == "write" and ops[k].address == op.address)
        assert before.address != op.address and before.data != op.data
        assert ops[last].data != op.data


def test_write_trials_alternate_their_word():
    ops, trials, _ = sweep("d")
    words = [ops[trial.index].data for trial in trials if trial.side == "hold"]
    assert words[:4] == [1, 0, 1, 0]
    assert ops[trials[0].index - 1].data == 0


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def reply(trials, failing):
    return "\n".join(f"pass_{trial.index} = {0 if trial.offset in failing.get(trial.side, ()) else 1}.000000e+00"
                     for trial in trials)


def test_results_find_both_sides():
    _, trials, _ = sweep("we")
    found = results(reply(trials, {"setup": {0.05}, "hold": {0.1}}), trials)
    assert found == {"setup": (0.1, True), "hold": (0.15, True)}


def test_results_fail_on_a_missing_trial():
    _, trials, _ = sweep("ce")
    text = reply(trials, {}).replace(f"pass_{trials[3].index} =", "pass_x =")
    with pytest.raises(MeasureError, match="no result"):
        results(text, trials)
