# ---------------------------------------------------------------------------
# test_logic.py  logic bench and reset test of the model
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from ratcol import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = ROOT / "tests" / "faults"


def figures_of(text):
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def test_clean_design_passes(tmp_path, capsys):
    assert logic.main(["--work", str(tmp_path / "run")]) == 0
    assert figures_of(capsys.readouterr().out) == {"failures": 0, "cal_cycles": 17, "unknown_outputs": 0}


# An inverted vote turns the whole search; the last decision alone is caught
# only by the wrong decision in the last vote position.
@pytest.mark.parametrize("fault", ["majority_vote", "last_decision"])
def test_vote_fault_is_caught(tmp_path, capsys, monkeypatch, fault):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, check=True)
    monkeypatch.chdir(copy)
    assert logic.main(["--work", str(tmp_path / "run")]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["failures"] > 0
    assert figures["cal_cycles"] == 17


def test_compile_error_fails(tmp_path, capsys, monkeypatch):
    copy = project_copy(tmp_path)
    model = copy / "model" / "ratcol_model.sv"
    model.write_text(model.read_text().replace("endmodule", "endmodul"))
    monkeypatch.chdir(copy)
    assert logic.main(["--work", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog" in captured.err


def test_missing_figure_fails(tmp_path, capsys, monkeypatch):
    copy = project_copy(tmp_path)
    shutil.copy(CASES / "silent_tb.sv", copy / "model" / "silent_tb.sv")
    monkeypatch.chdir(copy)
    monkeypatch.setattr(logic, "BENCHES", {"silent_tb": {"file": "model/silent_tb.sv",
                                                        "figures": ["unknown_outputs"]}})
    assert logic.main(["--work", str(tmp_path / "run")]) == 1
    assert "printed no unknown_outputs" in capsys.readouterr().err
