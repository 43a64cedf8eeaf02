# ---------------------------------------------------------------------------
# test_model.py  real-number model of the macro in Icarus
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.model_run import PARAMETERS, compile_model, parse_output, run_model, write_params, write_vectors

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "model_known.txt"
PATTERN = [0x5555, 0xAAAA, 0x0001, 0x8000]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def known_params():
    params = {}
    for line in KNOWN.read_text().splitlines():
        text = line.split("#")[0].split()
        if text:
            params[text[0]] = float(text[1])
    return params


def vectors():
    cycles = [(0, 0, 0, 0, 0)] * 2 + [(1, 0, 0, 0, 0)] * 20
    cycles += [(1, 1, 1, word, data) for word, data in enumerate(PATTERN)]
    cycles += [(1, 1, 0, word, 0) for word in range(len(PATTERN))]
    cycles += [(1, 0, 0, 0, 0)]
    return cycles


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------
# Noise is off, so the search keeps floor(16 - offset / step) and the
# residual is offset + step (code - 15.5). Column 7 leaves the worst
# residual, 1.2 mV, which the regeneration takes against the split.

def expected_codes(params):
    return [max(0, min(31, math.floor(16 - params[f"offset_mv_{k}"] / params[f"step_mv_{k}"])))
            for k in range(16)]


def test_known_answer(tmp_path, image):
    params = known_params()
    run = run_model(tmp_path, params, vectors(), 1, power_from=22, image=image)
    figures = run.figures

    codes = expected_codes(params)
    assert codes[0] == 15 and codes[5] == 19 and codes[7] == 5
    assert figures["codes"] == codes

    split = 1000 * 20.0 * (0.65 - 0.45) / 100.0
    regeneration = 0.08 + 0.2 * math.log(1.62 / ((split - 1.2) / 1000))
    access = 0.55 + 0.65 + regeneration + 0.35
    assert figures["model_split_mv"] == pytest.approx(split, abs=0.1)
    assert figures["model_access_ns"] == pytest.approx(access, abs=1e-3)
    assert figures["model_worst_residual_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["model_cal_cycles"] == 17
    assert figures["model_read_errors"] == 0

    assert [read["q"] for read in run.reads] == PATTERN
    assert [read["expected"] for read in run.reads] == PATTERN
    assert [read["edge"] for read in run.reads] == [26, 27, 28, 29]
    assert all(read["access_ns"] == pytest.approx(access, abs=1e-3) for read in run.reads)

    # window from edge 22: four writes, four reads, one idle cycle
    assert figures["model_avg_mw"] == pytest.approx((4 * 7.0 + 4 * 9.0 + 2.0) / 90.0, abs=1e-4)


def test_unwritten_word_is_not_checked(tmp_path, image):
    cycles = [(0, 0, 0, 0, 0)] * 2 + [(1, 0, 0, 0, 0)] * 20 + [(1, 1, 0, 9, 0), (1, 0, 0, 0, 0)]
    run = run_model(tmp_path, known_params(), cycles, 1, image=image)
    assert run.reads[0]["expected"] is None
    assert run.reads[0]["q"] is None
    assert run.figures["model_read_errors"] == 0


def test_commands_before_calibration_are_ignored(tmp_path, image):
    cycles = [(0, 1, 1, 3, 0x1234)] * 2 + [(1, 1, 1, 3, 0x1234)] * 17
    cycles += [(1, 1, 1, 4, 0x0F0F), (1, 1, 0, 3, 0), (1, 1, 0, 4, 0), (1, 0, 0, 0, 0)]
    run = run_model(tmp_path, known_params(), cycles, 1, image=image)
    assert [read["expected"] for read in run.reads] == [None, 0x0F0F]
    assert run.reads[0]["q"] is None
    assert run.reads[1]["q"] == 0x0F0F


# ---------------------------------------------------------------------------
# Trim range and failing reads
# ---------------------------------------------------------------------------

def test_offset_beyond_range_leaves_large_residual(tmp_path, image):
    params = known_params()
    params["offset_mv_11"] = 80.0
    run = run_model(tmp_path, params, vectors(), 1, image=image)
    assert run.figures["codes"][11] == 0
    assert run.figures["model_worst_residual_mv"] == pytest.approx(80.0 - 4.0 * 15.5, abs=1e-6)
    assert run.figures["model_read_errors"] == 0

    params["offset_mv_11"] = -80.0
    run = run_model(tmp_path, params, vectors(), 1, image=image)
    assert run.figures["codes"][11] == 31
    assert run.figures["model_worst_residual_mv"] == pytest.approx(80.0 - 4.0 * 15.5, abs=1e-6)


def test_residual_above_split_fails_reads(tmp_path, image):
    params = known_params()
    params["offset_mv_2"] = 150.0
    run = run_model(tmp_path, params, vectors(), 1, image=image)
    assert run.figures["codes"][2] == 0
    assert run.figures["model_read_errors"] == len(PATTERN)
    assert all((read["q"] ^ read["expected"]) == 0x0004 for read in run.reads)


def test_noise_moves_a_boundary_code(tmp_path, image):
    params = known_params()
    params["offset_mv_3"] = 0.0
    params["noise_mv"] = 2.0
    codes = {tuple(run_model(tmp_path, params, vectors(), seed, image=image).figures["codes"])[3]
             for seed in (1, 2, 3, 4, 5, 6)}
    assert codes == {15, 16}


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

def without(name):
    return "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith(name + " "))


@pytest.mark.parametrize("name", ["tau_ns", "step_mv_15", "e_cal_pj"])
def test_missing_parameter_fails(tmp_path, image, name):
    path = tmp_path / "params.txt"
    path.write_text(without(name) + "\n")
    with pytest.raises(MeasureError, match=f"{name} missing"):
        run_model(tmp_path, path, vectors(), 1, image=image)


@pytest.mark.parametrize("line, message", [
    ("tau_ps 200", "unknown parameter tau_ps"),
    ("offset_mv_16 1.0", "unknown parameter offset_mv_16"),
    ("noise_mv 0.5", "noise_mv given twice"),
])
def test_unknown_or_repeated_parameter_fails(tmp_path, image, line, message):
    path = tmp_path / "params.txt"
    path.write_text(KNOWN.read_text() + line + "\n")
    with pytest.raises(MeasureError, match=message):
        run_model(tmp_path, path, vectors(), 1, image=image)


@pytest.mark.parametrize("name, value, message", [
    ("tau_ns", "0.2ns", "not a number"),
    ("vdd_v", "fast", "not a number"),
    ("c_dl_ff", "-20", "outside"),
    ("noise_mv", "80", "outside"),
    ("t_timer_ns", "4.6", "outside the high phase"),
])
def test_bad_value_fails(tmp_path, image, name, value, message):
    path = tmp_path / "params.txt"
    path.write_text(without(name) + f"\n{name} {value}\n")
    with pytest.raises(MeasureError, match=message):
        run_model(tmp_path, path, vectors(), 1, image=image)


def test_write_params_refuses_missing_and_unknown(tmp_path):
    params = known_params()
    write_params(tmp_path / "good.txt", params)
    assert len((tmp_path / "good.txt").read_text().splitlines()) == len(PARAMETERS)
    with pytest.raises(MeasureError, match="missing: t0_ns"):
        write_params(tmp_path / "bad.txt", {name: value for name, value in params.items() if name != "t0_ns"})
    with pytest.raises(MeasureError, match="unknown model parameters: t_sa_ns"):
        write_params(tmp_path / "bad.txt", {**params, "t_sa_ns": 0.3})


@pytest.mark.parametrize("line", ["1 1 0 3", "1 1 0 16 0000", "1 1 2 3 0000", "1 1 0 3 12345",
                                  "1 1 0 3 00g0", "1 1 0 3 0000 extra"])
def test_garbled_vector_fails(tmp_path, image, line):
    path = tmp_path / "vectors.txt"
    write_vectors(path, vectors())
    text = path.read_text().splitlines()
    text.insert(24, line)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="expected 'rst_n ce we addr data_hex'"):
        run_model(tmp_path, known_params(), path, 1, image=image)


def test_write_vectors_refuses_bad_cycles(tmp_path):
    with pytest.raises(MeasureError):
        write_vectors(tmp_path / "v.txt", [(1, 1, 0, 16, 0)])
    with pytest.raises(MeasureError):
        write_vectors(tmp_path / "v.txt", [(1, 1, 0, 2, 0x10000)])
    with pytest.raises(MeasureError):
        write_vectors(tmp_path / "v.txt", [])


# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------
GOOD_OUTPUT = """\
read 26 0 5555 5555 1.612000 40.000000
model_reads = 1
model_access_ns = 1.612000
model_split_mv = 40.000000
model_read_errors = 0
model_cal_cycles = 17
codes = 15 15 15 15 15 19 15 5 15 15 15 15 15 15 15 15
model_worst_residual_mv = 1.200000
"""


def test_parser_reads_good_output():
    figures, reads = parse_output(GOOD_OUTPUT)
    assert figures["model_access_ns"] == 1.612
    assert figures["codes"][7] == 5
    assert reads == [{"edge": 26, "addr": 0, "q": 0x5555, "expected": 0x5555, "access_ns": 1.612,
                      "split_mv": 40.0}]


@pytest.mark.parametrize("damage", [
    lambda text: text + "VCD warning: something\n",
    lambda text: text.replace("model_cal_cycles = 17\n", ""),
    lambda text: text.replace("model_split_mv = 40.000000\n", ""),
    lambda text: re.sub(r"^codes = .*\n", "codes = 1 2 3\n", text, flags=re.MULTILINE),
    lambda text: text.replace("read 26 0 5555 5555 1.612000 40.000000\n", ""),
    lambda text: text + "model_read_errors = 1\n",
])
def test_parser_refuses_damaged_output(damage):
    with pytest.raises(MeasureError):
        parse_output(damage(GOOD_OUTPUT))


def test_seed_must_be_positive(tmp_path, image):
    with pytest.raises(MeasureError, match="seed"):
        run_model(tmp_path, known_params(), vectors(), 0, image=image)
