# ---------------------------------------------------------------------------
# test_cal_rtl.py  trim search RTL in Icarus and in d_cosim
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RTL = [ROOT / "rtl" / "ratcol_cal_cosim.sv", ROOT / "rtl" / "ratcol_cal.sv"]
VVP = ROOT / "build" / "rtl" / "ratcol_cal.vvp"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def run(command, cwd, timeout):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")


# ---------------------------------------------------------------------------
# Icarus testbench
# ---------------------------------------------------------------------------
def compile_testbench(tmp_path, votes):
    image = tmp_path / f"cal_tb_{votes}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "cal_tb", "-P", f"cal_tb.V={votes}",
               "-o", str(image), str(ROOT / "rtl" / "ratcol_cal.sv"),
               str(CASES / "cal_tb.sv")]
    return run(command, tmp_path, 120), image


@pytest.mark.parametrize("votes", [1, 3, 5, 9])
def test_search_in_icarus(tmp_path, votes):
    compiled, image = compile_testbench(tmp_path, votes)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = run([tool("vvp"), "-n", str(image)], tmp_path, 300)
    assert result.returncode == 0, result.stdout + result.stderr
    summaries = SUMMARY.findall(result.stdout)
    assert summaries, f"no closing summary line:\n{result.stdout[-2000:]}"
    passed, failed = (int(count) for count in summaries[-1])
    assert failed == 0, result.stdout[-4000:]
    assert passed > 0


def test_even_vote_count_is_refused(tmp_path):
    compiled, _ = compile_testbench(tmp_path, 4)
    assert compiled.returncode != 0
    assert "V must be odd" in compiled.stdout + compiled.stderr


# ---------------------------------------------------------------------------
# d_cosim demonstration
# ---------------------------------------------------------------------------
def compile_cosim_image():
    VVP.parent.mkdir(parents=True, exist_ok=True)
    partial = VVP.with_name(f"{VVP.name}.{os.getpid()}")
    command = [tool("iverilog"), "-g2012", "-s", "ratcol_cal_cosim", "-o", str(partial),
               *map(str, RTL)]
    compiled = run(command, ROOT, 120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    os.replace(partial, VVP)


def expected_codes(deck):
    offsets = {int(column): float(value) for column, value in
               re.findall(r"^\.param offset_(\d+)\s*=\s*(\S+)", deck, re.MULTILINE)}
    assert sorted(offsets) == list(range(16)), "the deck must set 16 column offsets"
    return {column: max(0, min(31, math.floor(15.5 + offset)))
            for column, offset in offsets.items()}


def test_cosim_demo(tmp_path):
    # ngspice lower-cases model strings, so sim_args only works on a lower-case path
    if str(ROOT) != str(ROOT).lower():
        pytest.fail(f"project root {ROOT} has upper-case letters, which d_cosim cannot open")
    tool("ngspice")
    compile_cosim_image()

    deck = (CASES / "cosim_demo.sp").read_text()
    (tmp_path / "cosim_demo.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    result = run(["ngspice", "-b", "cosim_demo.sp"], tmp_path, 900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]

    # a missing or mismatched image only warns, and the outputs then sit at 0
    for warning in ("mismatched XSPICE/co-simulator", "Unable to open", "Cannot open"):
        assert warning not in log, log[-4000:]

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, value)
    wanted = ["failures", "cal_cycles", "gated_margin_ns", "cal_end", "done_end"]
    wanted += [f"code_{column}" for column in range(16)]
    missing = [name for name in wanted if name not in figures]
    assert not missing, f"figures missing: {missing}\n{log[-4000:]}"
    broken = [name for name in wanted if figures[name] == "failed"]
    assert not broken, f"measures failed: {broken}\n{log[-4000:]}"
    values = {name: float(figures[name]) for name in wanted}

    for column, code in expected_codes(deck).items():
        assert round(values[f"code_{column}"]) == code, f"column {column}"
    assert round(values["cal_cycles"]) == 17
    assert values["gated_margin_ns"] > 0
    assert round(values["failures"]) == 0
