# ---------------------------------------------------------------------------
# test_macro.py  macro-run figures on synthetic records
# ---------------------------------------------------------------------------
import subprocess

import pytest

import synth
from ratcol import macro
from ratcol.stimulus import build_plan, plan_text

# The synthetic macro decides at 1.7 ns, so the tests set their own guard
# window rather than the corner's.
PLAN = build_plan("macro", "ss_cold")
PLAN["guard_window_ns"] = [0.6, 2.2]
CYCLES = PLAN["cycles"]
READS = [cycle["index"] for cycle in CYCLES if cycle["op"] == "read"]
WRITES = [cycle["index"] for cycle in CYCLES if cycle["op"] == "write"]
TIMED = [cycle["index"] for previous, cycle in zip([c for c in CYCLES if c["op"] == "read"],
                                                   [c for c in CYCLES if c["op"] == "read"][1:])
         if previous["expect"] ^ cycle["expect"] == 0xFFFF]
CLEAN = {"checkerboard_errors": 0, "inverse_errors": 0, "walking_errors": 0, "word_errors": 0,
         "missed_reads": 0, "weak_reads": 0, "write_q_toggles": 0, "overlap_cycles": 0, "split_min_mv": 60.0,
         "overlap_ns": 0.0, "release_margin_ns": 0.5375, "edges_found": 32, "timed_reads": 17, "access_ns": 2.15, "clk_to_wlen_ns": 0.6,
         "wlen_to_sae_ns": 0.9, "sae_edge_ns": 0.1, "sae_to_decision_ns": 0.2, "decision_to_q_ns": 0.45,
         "cal_cycles": 17, "cal_q_toggles": 17, "guard_lead_ns": 0.9,
         "guard_tail_ns": 0.5, "cal_undecided": 0}
CLEAN.update({f"code{bit}": code for bit, code in enumerate(synth.default_codes())})


def section_of(edge):
    return CYCLES[edge - 1]["section"]


@pytest.fixture
def run(tmp_path, capsys):
    """Write a record with the given faults, measure it, return (status, figures, stderr)."""
    def go(damage=None, vdd=1.8, plan=PLAN, arguments=None, **faults):
        plan_path = tmp_path / "plan.json"
        plan_path.write_text(plan_text(plan))
        raw = synth.write_record(tmp_path / "macro.raw", plan, vdd, **faults)
        if damage:
            damage(raw)
        status = macro.main(arguments if arguments is not None else
                            ["--raw", str(raw), "--plan", str(plan_path), "--vdd", str(vdd)])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures, err
    return go


def changed(figures):
    return {name: value for name, value in figures.items() if CLEAN.get(name) != value}


def flat(delay):
    return lambda edge, bit, rising: delay


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_plan_shape():
    assert len(READS) == len(WRITES) == 48
    assert len(TIMED) == 17
    assert {section_of(edge) for edge in TIMED} == {"checkerboard", "inverse"}


def test_clean_record(run):
    status, figures, err = run()
    assert status == 0, err
    assert figures == CLEAN


def test_clean_record_at_low_supply(run):
    # the release margin moves with the thresholds: (0.9 - 0.0278) - (0.3 + 0.0278) ns
    status, figures, err = run(vdd=1.62)
    assert status == 0, err
    assert changed(figures) == {"release_margin_ns": 0.5444}


def test_read_that_never_fires(run):
    status, figures, _ = run(missed={(READS[3], 9)})
    assert status == 0
    assert changed(figures) == {"missed_reads": 1, "checkerboard_errors": 1}


def test_errors_land_in_their_own_pattern(run):
    # a stuck bit in a timed read fails access; walking read 9 must raise bit 8
    status, figures, _ = run(stuck={(READS[17], 6)})
    assert status == 1
    assert "q6 fall" in _
    status, figures, _ = run(stuck={(READS[40], 8)})
    assert status == 0
    assert changed(figures) == {"word_errors": 1, "walking_errors": 1}


def test_q_toggle_in_write(run):
    status, figures, _ = run(write_toggles={(WRITES[36], 2)})
    assert status == 0
    assert changed(figures) == {"write_q_toggles": 1, "walking_errors": 1}


def test_weak_split(run):
    status, figures, _ = run(split=lambda edge, bit: 0.020 if (edge, bit) == (READS[21], 11) else 0.06)
    assert status == 0
    assert changed(figures) == {"weak_reads": 1, "inverse_errors": 1, "split_min_mv": 20.0}


def test_halved_split(run):
    status, figures, _ = run(split=lambda edge, bit: 0.03)
    assert status == 0
    assert changed(figures) == {"split_min_mv": 30.0}


def test_split_sign(run):
    status, figures, _ = run(split=lambda edge, bit: -0.06 if (edge, bit) == (READS[7], 0) else 0.06)
    assert changed(figures) == {"weak_reads": 1, "checkerboard_errors": 1, "split_min_mv": -60.0}


@pytest.mark.parametrize("splits, smallest", [({(READS[0], 3): 0.040, (READS[44], 12): 0.045}, 40.0),
                                              ({(READS[0], 3): 0.045, (READS[44], 12): 0.035}, 35.0)])
def test_smallest_split_in_either_order(run, splits, smallest):
    status, figures, _ = run(split=lambda edge, bit: splits.get((edge, bit), 0.06))
    assert status == 0
    assert changed(figures) == {"split_min_mv": smallest}


# Edges of the synthetic record are 0.125 ns linear ramps, so a wordline is
# above 0.45 V from 0.03125 ns before its 50 % point, and PCH_B below 1.35 V
# from 0.03125 ns before its falling 50 % point.
def test_overlap(run):
    status, figures, _ = run(overlap={WRITES[2]: 0.4})
    assert status == 0
    assert changed(figures) == {"overlap_cycles": 1, "overlap_ns": 0.4625, "checkerboard_errors": 1}


@pytest.mark.parametrize("overlap, longest", [({WRITES[1]: 0.7, READS[30]: 0.4}, 0.7625),
                                              ({WRITES[1]: 0.3, READS[30]: 0.8}, 0.8625)])
def test_longest_overlap_in_either_order(run, overlap, longest):
    status, figures, _ = run(overlap=overlap)
    assert status == 0
    assert changed(figures) == {"overlap_cycles": 2, "overlap_ns": longest, "checkerboard_errors": 1,
                                "inverse_errors": 1}


def test_wordline_under_late_release(run):
    # PCH_B rises at 1.0 ns, the wordline at 0.9 ns: 1.03125 - 0.86875 ns
    status, figures, _ = run(release={READS[5]: 1.0})
    assert status == 0
    assert changed(figures) == {"overlap_cycles": 1, "overlap_ns": 0.1625, "release_margin_ns": -0.1625,
                                "checkerboard_errors": 1}


def test_overlap_at_thresholds_with_edges_together(run):
    # at 50 % the two edges meet, at the thresholds they overlap by a ramp's half
    status, figures, _ = run(release={WRITES[40]: 0.9})
    assert status == 0
    assert changed(figures) == {"overlap_cycles": 1, "overlap_ns": 0.0625, "release_margin_ns": -0.0625,
                                "walking_errors": 1}


def test_release_just_ahead_of_the_wordline(run):
    status, figures, _ = run(release={READS[5]: 0.8})
    assert status == 0
    assert changed(figures) == {"release_margin_ns": 0.0375}


@pytest.mark.parametrize("releases, smallest", [({READS[2]: 0.75, WRITES[30]: 0.8}, 0.0375),
                                                ({READS[2]: 0.78, WRITES[30]: 0.7}, 0.0575)])
def test_smallest_release_margin_in_either_order(run, releases, smallest):
    status, figures, _ = run(release=releases)
    assert status == 0
    assert changed(figures) == {"release_margin_ns": smallest}


def test_longer_calibration(run):
    status, figures, _ = run(cal_extra=2)
    assert status == 0
    assert changed(figures) == {"cal_cycles": 19}


def test_trim_codes(run):
    codes = [31 - code for code in synth.default_codes()]
    status, figures, _ = run(codes=codes)
    assert status == 0
    assert [figures[f"code{bit}"] for bit in range(16)] == codes


# ---------------------------------------------------------------------------
# Access
# ---------------------------------------------------------------------------
def test_known_access(run):
    status, figures, err = run(access=flat(2.4))
    assert status == 0, err
    assert figures["access_ns"] == pytest.approx(2.4, abs=1e-4)


def test_halved_access(run):
    status, figures, _ = run(access=flat(1.2))
    assert status == 0
    assert figures["access_ns"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("delays, worst", [({3: 3.1, 12: 2.7}, 3.1), ({3: 2.7, 12: 3.3}, 3.3)])
def test_slowest_bit_in_either_order(run, delays, worst):
    status, figures, _ = run(access=lambda edge, bit, rising: delays.get(bit, 2.0))
    assert status == 0
    assert figures["access_ns"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(2.9, 2.2), (2.2, 2.6)])
def test_slower_polarity_in_either_order(run, rise, fall):
    status, figures, _ = run(access=lambda edge, bit, rising: rise if rising else fall)
    assert status == 0
    assert figures["access_ns"] == pytest.approx(max(rise, fall), abs=1e-4)


@pytest.mark.parametrize("slow, worst", [({TIMED[1]: 0.8, TIMED[9]: 0.7}, 0.8),
                                         ({TIMED[1]: 0.7, TIMED[9]: 0.9}, 0.9)])
def test_worst_enable_delays_in_either_order(run, slow, worst):
    status, figures, _ = run(wlen_at=lambda edge: slow.get(edge, 0.6),
                             sae_at=lambda edge: slow.get(edge, 0.6) + 0.9 + (0.3 if edge == TIMED[4] else 0))
    assert status == 0
    assert figures["clk_to_wlen_ns"] == pytest.approx(worst, abs=1e-4)
    assert figures["wlen_to_sae_ns"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("delays, worst", [({3: 3.1, 12: 2.7}, 1.4), ({3: 2.7, 12: 3.3}, 1.6)])
def test_decision_to_q_of_the_slowest_bit_in_either_order(run, delays, worst):
    status, figures, _ = run(access=lambda edge, bit, rising: delays.get(bit, 2.0))
    assert status == 0
    assert figures["sae_to_decision_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["decision_to_q_ns"] == pytest.approx(worst, abs=1e-4)


def test_decision_follows_a_late_sae(run):
    status, figures, _ = run(sae_at=lambda edge: 1.5 + (0.4 if edge == TIMED[5] else 0))
    assert status == 0
    assert figures["sae_to_decision_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["decision_to_q_ns"] == pytest.approx(0.45, abs=1e-4)
    assert figures["wlen_to_sae_ns"] == pytest.approx(1.3, abs=1e-4)


def test_read_without_sae_has_no_stages(run):
    status, figures, err = run(no_sae={TIMED[2]})
    assert status == 1
    assert "sae_edge_ns" not in figures


def test_reads_that_do_not_move_every_bit_are_not_timed(run):
    untimed = [edge for edge in READS if edge not in TIMED]
    status, figures, _ = run(access=lambda edge, bit, rising: 3.5 if edge in untimed else 2.0)
    assert status == 0
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-4)


def test_glitch_is_timed_when_settled(run):
    status, figures, _ = run(access=flat(2.0), glitches={(TIMED[2], 4): 3.3})
    assert status == 0
    assert figures["access_ns"] == pytest.approx(3.3, abs=1e-4)


@pytest.mark.parametrize("read", [0, 8, 16])
def test_each_timed_read_counts(run, read):
    status, figures, _ = run(access=lambda edge, bit, rising: 3.5 if edge == TIMED[read] else 2.0)
    assert status == 0
    assert figures["access_ns"] == pytest.approx(3.5, abs=1e-4)


# ---------------------------------------------------------------------------
# Power window
# ---------------------------------------------------------------------------
def test_power_at_typical(run):
    plan = build_plan("macro", "tt")
    plan["guard_window_ns"] = [0.6, 2.2]
    start, stop = plan["power_start_ns"], plan["power_stop_ns"]
    # 0.5 mA throughout and 1 mA more over the window's second half, 20 mA outside it
    steps = [(1.0, 5e-4), ((start + stop) / 2, 1.5e-3), (stop + 0.5, 2e-2)]
    status, figures, err = run(plan=plan, supply=steps)
    assert status == 0, err
    assert figures["avg_mw"] == pytest.approx(1.8 * 1.0, rel=2e-3)
    status, figures, err = run(plan=plan, vdd=1.62, supply=[(1.0, 1e-3)])
    assert figures["avg_mw"] == pytest.approx(1.62, rel=2e-3)


def test_no_power_figure_off_typical(run):
    status, figures, err = run()
    assert "avg_mw" not in figures


def test_power_needs_the_supply_current(run):
    plan = build_plan("macro", "tt")
    plan["guard_window_ns"] = [0.6, 2.2]
    status, figures, err = run(plan=plan)
    assert status == 1 and not figures
    assert "i(vdd)" in err


# ---------------------------------------------------------------------------
# Step guard
# ---------------------------------------------------------------------------
def calibration_sae(at):
    return lambda edge: at if CYCLES[edge - 1]["op"] == "cal" else synth.SAE_AT


def test_late_decision_leaves_the_guard(run):
    status, figures, err = run(sae_at=calibration_sae(2.1))
    assert status == 1
    assert figures["guard_tail_ns"] == pytest.approx(-0.1, abs=1e-4)
    assert "outside the step guard" in err


def test_early_sense_enable_leaves_the_guard(run):
    status, figures, err = run(sae_at=calibration_sae(0.5))
    assert status == 1
    assert figures["guard_lead_ns"] == pytest.approx(-0.1, abs=1e-4)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_swapped_clock_edge(run):
    status, figures, err = run(swap_clock=True)
    assert status == 1 and not figures
    assert "no CLK rise" in err


def test_calibration_never_done(run):
    status, figures, err = run(cal_done=False)
    assert status == 1 and not figures
    assert "CAL_DONE never rises" in err


def test_read_without_sense_enable(run):
    status, figures, err = run(no_sae={READS[2]})
    assert status == 1 and not figures
    assert f"no SAE rise in the read at edge {READS[2]}" in err


def test_inverted_q(run):
    status, figures, err = run(invert_q=True)
    assert status == 1
    assert "access_ns" not in figures


def test_bit_that_never_moves(run):
    status, figures, err = run(stuck={(TIMED[3], 13)})
    assert status == 1 and "access_ns" not in figures
    assert f"at edge {TIMED[3]}" in err


def test_edge_before_clock(run):
    status, figures, err = run(access=lambda edge, bit, rising: -0.5 if (bit, rising) == (7, True) else 2.0)
    assert status == 1 and "access_ns" not in figures
    assert "q7 rise" in err


def test_missing_enable(run):
    status, figures, err = run(no_wlen={TIMED[0]})
    assert status == 1 and not figures
    assert "no WLEN rise" in err


@pytest.mark.parametrize("node", ["xmac.xcol4.xslice.dlb", "xmac.wlen", "q11", "xmac.pch_b", "xmac.wl3"])
def test_missing_node(run, node):
    status, figures, err = run(drop=[node])
    assert status == 1 and not figures
    assert node in err


def test_pattern_without_reads(run):
    plan = build_plan("macro", "ss_cold")
    plan["guard_window_ns"] = [0.6, 2.2]
    for cycle in plan["cycles"]:
        if cycle["section"] == "walking" and cycle["op"] == "read":
            cycle["op"], cycle["expect"] = "idle", None
    status, figures, err = run(plan=plan)
    assert status == 1 and not figures
    assert "pattern walking holds no read" in err


def test_short_record(run):
    status, figures, err = run(tstop=PLAN["tstop_ns"] - 20)
    assert status == 1 and not figures
    assert "record ends at" in err


def test_truncated_raw(run):
    status, figures, err = run(damage=synth.truncate)
    assert status == 1 and not figures
    assert "macro.raw" in err and "Not enough data" in err


def test_garbled_header(run):
    status, figures, err = run(damage=synth.garble_header)
    assert status == 1 and not figures
    assert "macro.raw" in err


def test_garbled_data(run):
    status, figures, err = run(damage=synth.garble_data)
    assert status == 1 and not figures
    assert "non-numbers" in err or "time axis garbled" in err


def test_missing_raw(run, tmp_path):
    status, figures, err = run(arguments=["--raw", str(tmp_path / "none.raw"), "--plan",
                                          str(tmp_path / "plan.json"), "--vdd", "1.8"])
    assert status == 1 and not figures
    assert "raw file missing" in err


def test_supply_required(run, tmp_path):
    status, figures, err = run(arguments=["--raw", str(tmp_path / "macro.raw"), "--plan", str(tmp_path / "plan.json")])
    assert status == 1 and not figures
    assert "--raw needs --plan and --vdd" in err


def test_simulation_needs_signoff(run, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    status, figures, err = run(arguments=["macro"])
    assert status == 1 and not figures
    assert "SIGNOFF_DIR is not set" in err


def test_corner_that_cannot_be_timed(run, monkeypatch, tmp_path):
    # an empty header and netlist: the calibration timing fails before any transient
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    status, figures, err = run(arguments=["macro"])
    assert status == 1 and not figures
    assert "calibration timing at 1.8 V" in err
    assert not (tmp_path / "macro.sp").exists()


# ---------------------------------------------------------------------------
# Calibration timing
# ---------------------------------------------------------------------------
@pytest.fixture
def timing(tmp_path, monkeypatch):
    """calibration_sense_ns on a simulator that prints the given output and status."""
    def go(stdout, status=0):
        def fake(command, cwd, capture_output, text):
            return subprocess.CompletedProcess(command, status, stdout, "")
        monkeypatch.setattr(macro.subprocess, "run", fake)
        return macro.calibration_sense_ns(tmp_path / "timing", tmp_path / "header.spice", tmp_path / "netlist.spice",
                                          1.62)
    return go


@pytest.mark.parametrize("text, delay", [("sense_ns = 6.5e-01\n", 0.65), ("sense_ns = 1.3e+00\n", 1.3)])
def test_timing_known_answer(timing, text, delay):
    assert timing("Circuit: timing\n" + text + "ngspice-45 done\n") == pytest.approx(delay)


@pytest.mark.parametrize("text, message", [
    ("ngspice-45 done\n", "no single sense_ns"),
    ("sense_ns = 0.65\nsense_ns = 0.70\n", "no single sense_ns"),
    ("sense_ns = -6.5e-01\n", "outside the clock's high phase"),
    ("sense_ns = 7.2e+00\n", "outside the clock's high phase"),
    ("sense_ns = nan\n", "outside the clock's high phase"),
    ("sense_ns = 0.65abc\n", "not a number"),
    ("Error: no such vector tsae\nsense_ns = 0.65\n", "ngspice reported"),
])
def test_timing_output_that_must_fail(timing, text, message):
    with pytest.raises(macro.MeasureError, match=message):
        timing(text)


def test_timing_simulator_failure(timing):
    with pytest.raises(macro.MeasureError, match="exited with status 1"):
        timing("sense_ns = 0.65\n", status=1)


def test_timing_deck():
    text = macro.timing_deck("/kit/header.spice", "/run/netlist.spice", 1.62)
    assert ".include /kit/header.spice" in text and ".include /run/netlist.spice" in text
    assert "Vdd vdd 0 1.62" in text
    assert "Xbcal vdd 0 0 vdd vdd cal sky130_fd_sc_hd__buf_4" in text
    assert "v(sae)=0.81 rise=1 td=11n" in text and "v(clk)=0.81 rise=1 td=11n" in text
    assert "{vdd}" not in text


# ---------------------------------------------------------------------------
# One fixed mismatch draw
# ---------------------------------------------------------------------------
def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = macro.mismatch_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0\n" in text and ".option seed=1" in text


@pytest.mark.parametrize("text", ["* tt\n.option seed=1\n", "* tt\n.param MC_MM_SWITCH=0\n"])
def test_mismatch_header_needs_switch_and_seed(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(macro.MeasureError, match="no single mismatch switch and seed"):
        macro.mismatch_header(header, tmp_path)
