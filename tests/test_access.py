# ---------------------------------------------------------------------------
# test_access.py  read access on synthetic macro records
# ---------------------------------------------------------------------------
import pytest

import synth
from ratcol import access
from ratcol.stimulus import build_plan, plan_text

PLAN = build_plan("access")
READS = [cycle["index"] for cycle in PLAN["cycles"] if cycle["op"] == "read"]


@pytest.fixture
def run(tmp_path, capsys, monkeypatch):
    """Write a record with the given faults, run the post script, return (code, figures, stderr)."""
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    plan_path = tmp_path / "access.json"
    plan_path.write_text(plan_text(PLAN))

    def go(damage=None, vdd=1.8, **faults):
        raw = synth.write_record(tmp_path / "access.raw", PLAN, vdd, **faults)
        if damage:
            damage(raw)
        code = access.main(["--raw", str(raw), "--plan", str(plan_path), "--vdd", str(vdd)])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, err
    return go


def flat(delay):
    return lambda edge, bit, rising: delay


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_known_access(run):
    code, figures, err = run(access=flat(2.4))
    assert code == 0, err
    assert figures == {"edges_found": 32, "access_ns": 2.4, "clk_to_wlen_ns": 0.6, "wlen_to_sae_ns": 0.9}


def test_halved_access(run):
    code, figures, _ = run(access=flat(1.2))
    assert code == 0
    assert figures["access_ns"] == pytest.approx(1.2, abs=1e-4)


def test_low_supply(run):
    code, figures, err = run(vdd=1.62, access=flat(3.6))
    assert code == 0, err
    assert figures["access_ns"] == pytest.approx(3.6, abs=1e-4)


@pytest.mark.parametrize("delays, worst", [({3: 3.1, 12: 2.7}, 3.1), ({3: 2.7, 12: 3.3}, 3.3)])
def test_slowest_bit_in_either_order(run, delays, worst):
    code, figures, _ = run(access=lambda edge, bit, rising: delays.get(bit, 2.0))
    assert code == 0
    assert figures["access_ns"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(2.9, 2.2), (2.2, 2.6)])
def test_slower_polarity_in_either_order(run, rise, fall):
    code, figures, _ = run(access=lambda edge, bit, rising: rise if rising else fall)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(max(rise, fall), abs=1e-4)


@pytest.mark.parametrize("slow, worst", [({READS[1]: 0.8, READS[3]: 0.7}, 0.8), ({READS[1]: 0.7, READS[3]: 0.9}, 0.9)])
def test_worst_enable_delays_in_either_order(run, slow, worst):
    code, figures, _ = run(wlen_at=lambda edge: slow.get(edge, 0.6),
                           sae_at=lambda edge: slow.get(edge, 0.6) + 0.9 + (0.3 if edge == READS[2] else 0))
    assert code == 0
    assert figures["clk_to_wlen_ns"] == pytest.approx(worst, abs=1e-4)
    assert figures["wlen_to_sae_ns"] == pytest.approx(1.2, abs=1e-4)


def test_first_read_is_not_timed(run):
    code, figures, _ = run(access=lambda edge, bit, rising: 3.5 if edge == READS[0] else 2.0)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-4)


def test_glitch_is_timed_when_settled(run):
    code, figures, _ = run(access=flat(2.0), glitches={(READS[2], 4): 3.3})
    assert code == 0
    assert figures["access_ns"] == pytest.approx(3.3, abs=1e-4)


@pytest.mark.parametrize("read", [1, 2, 3])
def test_each_timed_read_counts(run, read):
    code, figures, _ = run(access=lambda edge, bit, rising: 3.5 if edge == READS[read] else 2.0)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(3.5, abs=1e-4)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_swapped_clock_edge(run):
    code, figures, err = run(swap_clock=True)
    assert code == 1 and "access_ns" not in figures
    assert "no CLK rise" in err


def test_inverted_q(run):
    code, figures, err = run(invert_q=True)
    assert code == 1 and "access_ns" not in figures
    assert figures["edges_found"] == 0
    assert "0 of 32 bit polarities found" in err


def test_bit_that_never_moves(run):
    code, figures, err = run(stuck={(READS[2], 13)})
    assert code == 1 and "access_ns" not in figures
    assert figures["edges_found"] == 31
    assert "q13 rise in read 3" in err


def test_every_timed_move_is_needed(run):
    # q2 rises in reads 2 and 4, so the pair is found once even with read 4 stuck
    code, figures, err = run(stuck={(READS[3], 2)})
    assert code == 1 and "access_ns" not in figures
    assert figures["edges_found"] == 32
    assert "q2 rise in read 4" in err


def test_edge_before_clock(run):
    code, figures, err = run(access=lambda edge, bit, rising: -0.5 if (bit, rising) == (7, True) else 2.0)
    assert code == 1 and "access_ns" not in figures
    assert figures["edges_found"] == 31
    assert "q7 rise" in err


def test_missing_enable(run):
    code, figures, err = run(no_wlen={READS[0]})
    assert code == 1 and not figures
    assert "no WLEN rise" in err


def test_missing_node(run):
    code, figures, err = run(drop=["xmac.wlen"])
    assert code == 1 and not figures
    assert "xmac.wlen" in err


def test_truncated_raw(run):
    code, figures, err = run(damage=synth.truncate)
    assert code == 1 and not figures
    assert "access.raw" in err and "Not enough data" in err


def test_garbled_header(run):
    code, figures, err = run(damage=synth.garble_header)
    assert code == 1 and not figures
    assert "access.raw" in err


def test_garbled_data(run):
    code, figures, err = run(damage=synth.garble_data)
    assert code == 1 and not figures
    assert "non-numbers" in err or "time axis garbled" in err


def test_short_record(run):
    code, figures, err = run(tstop=PLAN["tstop_ns"] - 5)
    assert code == 1 and not figures
    assert "record ends at" in err
