# ---------------------------------------------------------------------------
# test_pattern.py  read-back figures on synthetic macro records
# ---------------------------------------------------------------------------
import pytest

import synth
from ratcol import pattern
from ratcol.stimulus import build_plan, plan_text

PLAN = build_plan("checkerboard")
READS = [cycle["index"] for cycle in PLAN["cycles"] if cycle["op"] == "read"]
WRITES = [cycle["index"] for cycle in PLAN["cycles"] if cycle["op"] == "write"]
CAL = [cycle["index"] for cycle in PLAN["cycles"] if cycle["op"] == "cal"]
CLEAN = {"word_errors": 0, "missed_reads": 0, "weak_reads": 0, "write_q_toggles": 0,
         "overlap_cycles": 0, "overlap_ns": 0.0, "errors": 0, "split_min_mv": 60.0,
         "cal_cycles": 17, "cal_q_toggles": 17, "reads": 16, "writes": 16}
CLEAN.update({f"code{bit}": code for bit, code in enumerate(synth.default_codes())})


@pytest.fixture
def run(tmp_path, capsys, monkeypatch):
    """Write a record with the given faults, run the post script, return (code, figures, stderr)."""
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    plan_path = tmp_path / "checkerboard.json"
    plan_path.write_text(plan_text(PLAN))

    def go(damage=None, vdd=1.8, arguments=None, **faults):
        raw = synth.write_record(tmp_path / "pattern.raw", PLAN, vdd, **faults)
        if damage:
            damage(raw)
        code = pattern.main(arguments if arguments is not None else
                            ["checkerboard", "--raw", str(raw), "--plan", str(plan_path), "--vdd", str(vdd)])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, err
    return go


def changed(figures):
    return {name: value for name, value in figures.items() if CLEAN.get(name) != value}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_clean_record(run):
    code, figures, err = run()
    assert code == 0, err
    assert figures == CLEAN


def test_clean_record_at_low_supply(run):
    code, figures, err = run(vdd=1.62)
    assert code == 0, err
    assert figures == CLEAN


def test_read_that_never_fires(run):
    code, figures, _ = run(missed={(READS[3], 9)})
    assert code == 0
    assert changed(figures) == {"missed_reads": 1, "errors": 1}


def test_read_with_wrong_word(run):
    # read 2 expects 0xFFFF after 0x0000, so a stuck bit keeps a 0
    code, figures, _ = run(stuck={(READS[1], 6)})
    assert code == 0
    assert changed(figures) == {"word_errors": 1, "errors": 1}


def test_q_toggle_in_write(run):
    code, figures, _ = run(write_toggles={(WRITES[4], 2)})
    assert code == 0
    assert changed(figures) == {"write_q_toggles": 1, "errors": 1}


def test_weak_split(run):
    code, figures, _ = run(split=lambda edge, bit: 0.020 if (edge, bit) == (READS[5], 11) else 0.06)
    assert code == 0
    assert changed(figures) == {"weak_reads": 1, "errors": 1, "split_min_mv": 20.0}


def test_halved_split(run):
    code, figures, _ = run(split=lambda edge, bit: 0.03)
    assert code == 0
    assert changed(figures) == {"split_min_mv": 30.0}


def test_split_sign(run):
    code, figures, _ = run(split=lambda edge, bit: -0.06 if (edge, bit) == (READS[7], 0) else 0.06)
    assert changed(figures) == {"weak_reads": 1, "errors": 1, "split_min_mv": -60.0}
    code, figures, _ = run(split=lambda edge, bit: -0.06)
    assert changed(figures) == {"weak_reads": 16, "errors": 16, "split_min_mv": -60.0}


@pytest.mark.parametrize("splits, smallest", [({(READS[0], 3): 0.040, (READS[4], 12): 0.045}, 40.0),
                                              ({(READS[0], 3): 0.045, (READS[4], 12): 0.035}, 35.0)])
def test_smallest_split_in_either_order(run, splits, smallest):
    code, figures, _ = run(split=lambda edge, bit: splits.get((edge, bit), 0.06))
    assert code == 0
    assert changed(figures) == {"split_min_mv": smallest}


def test_overlap(run):
    code, figures, _ = run(overlap={WRITES[2]: 0.4})
    assert code == 0
    assert changed(figures) == {"overlap_cycles": 1, "overlap_ns": 0.4, "errors": 1}


@pytest.mark.parametrize("overlap, longest", [({WRITES[1]: 0.7, READS[9]: 0.4}, 0.7),
                                              ({WRITES[1]: 0.3, READS[9]: 0.8}, 0.8)])
def test_longest_overlap_in_either_order(run, overlap, longest):
    code, figures, _ = run(overlap=overlap)
    assert code == 0
    assert changed(figures) == {"overlap_cycles": 2, "overlap_ns": longest, "errors": 2}


def test_longer_calibration(run):
    code, figures, _ = run(cal_extra=2)
    assert code == 0
    assert changed(figures) == {"cal_cycles": 19}


def test_trim_codes(run):
    codes = [31 - code for code in synth.default_codes()]
    code, figures, _ = run(codes=codes)
    assert code == 0
    assert [figures[f"code{bit}"] for bit in range(16)] == codes


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_swapped_clock_edge(run):
    code, figures, err = run(swap_clock=True)
    assert code == 1 and not figures
    assert "no CLK rise" in err


def test_calibration_never_done(run):
    code, figures, err = run(cal_done=False)
    assert code == 1 and not figures
    assert "CAL_DONE never rises" in err


def test_read_without_sense_enable(run):
    code, figures, err = run(no_sae={READS[2]})
    assert code == 1 and not figures
    assert f"no SAE rise in the read at edge {READS[2]}" in err


def test_missing_node(run):
    code, figures, err = run(drop=["xmac.xcol4.xslice.dlb"])
    assert code == 1 and not figures
    assert "xmac.xcol4.xslice.dlb" in err


def test_short_record(run):
    code, figures, err = run(tstop=PLAN["tstop_ns"] - 20)
    assert code == 1 and not figures
    assert "record ends at" in err


def test_truncated_raw(run):
    code, figures, err = run(damage=synth.truncate)
    assert code == 1 and not figures
    assert "pattern.raw" in err and "Not enough data" in err


def test_garbled_header(run):
    code, figures, err = run(damage=synth.garble_header)
    assert code == 1 and not figures
    assert "pattern.raw" in err


def test_garbled_data(run):
    code, figures, err = run(damage=synth.garble_data)
    assert code == 1 and not figures
    assert "non-numbers" in err or "time axis garbled" in err


def test_missing_raw(run, tmp_path):
    code, figures, err = run(arguments=["checkerboard", "--raw", str(tmp_path / "none.raw"),
                                        "--plan", str(tmp_path / "checkerboard.json"), "--vdd", "1.8"])
    assert code == 1 and not figures
    assert "raw file missing" in err


def test_supply_required(run, tmp_path):
    code, figures, err = run(arguments=["checkerboard", "--raw", str(tmp_path / "pattern.raw"),
                                        "--plan", str(tmp_path / "checkerboard.json")])
    assert code == 1 and not figures
    assert "SIGNOFF_VDD" in err


def test_wrong_plan(run, tmp_path):
    code, figures, err = run(arguments=["walking", "--raw", str(tmp_path / "pattern.raw"),
                                        "--plan", str(tmp_path / "checkerboard.json"), "--vdd", "1.8"])
    assert code == 1 and not figures
    assert "not walking" in err


def test_environment_defaults(run, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code, figures, err = run(arguments=["checkerboard", "--plan", str(tmp_path / "checkerboard.json")])
    assert code == 0, err
    assert figures == CLEAN
