# ---------------------------------------------------------------------------
# test_yield.py  calibration yield over model samples
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from ratcol import MeasureError, yield_run

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "yield_figures.csv"
ZERO_OFFSET = CASES / "yield_zero_offset.csv"


def run(tmp_path, *arguments):
    record = tmp_path / "yield_record.txt"
    status = yield_run.main(["--work", str(tmp_path / "work"), "--record", str(record), *arguments])
    return status, record


@pytest.mark.parametrize("option", ["--count", "--seed"])
@pytest.mark.parametrize("value", ["0", "-3", "1.5", "many", ""])
def test_bad_count_or_seed_is_refused(tmp_path, capsys, option, value):
    with pytest.raises(SystemExit) as exit_status:
        run(tmp_path, option, value, "--figures", str(FIGURES))
    assert exit_status.value.code == 2
    assert "must be a positive integer" in capsys.readouterr().err


def test_zero_offset_sigma_trims_every_column(tmp_path, capsys):
    status, record = run(tmp_path, "--count", "4", "--figures", str(ZERO_OFFSET))
    assert status == 0
    text = record.read_text()
    assert "the table" in text and str(ZERO_OFFSET) in text
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [row[0] for row in rows] == ["tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot"]
    for row in rows:
        within, worst, failures = float(row[-3]), float(row[-2]), int(row[-1])
        assert within == 100.0 and failures == 0
        # code 15 or 16, whichever the noise picks, leaves half a step
        assert 1.0 < worst <= 2.5


def test_wide_offsets_list_every_failure(tmp_path, capsys):
    figures = tmp_path / "wide.csv"
    lines = FIGURES.read_text().splitlines()
    header = lines[0].split(",")
    column = header.index("untrimmed_mv")
    wide = [lines[0]]
    for line in lines[1:]:
        fields = line.split(",")
        fields[column] = "60.0"
        wide.append(",".join(fields))
    figures.write_text("\n".join(wide) + "\n")

    status, record = run(tmp_path, "--count", "3", "--figures", str(figures))
    assert status == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    failures = sum(int(row[-1]) for row in rows)
    assert failures > 0
    listed = [line for line in record.read_text().splitlines() if " sample " in line and " column " in line]
    assert len(listed) == failures
    assert all(abs(float(line.split("residual")[1].split()[0])) > 4.0 for line in listed)
    assert all(float(row[-2]) > 4.0 for row in rows)


def test_missing_noise_figure_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "--count", "2", "--figures", str(FIGURES), "--noise-figure", "noise_pss_uv")
    assert status == 1
    assert "no column noise_pss_uv" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    figures = tmp_path / "short.csv"
    figures.write_text("\n".join(line for line in FIGURES.read_text().splitlines()
                                 if not line.startswith("sf_hot")) + "\n")
    status, _ = run(tmp_path, "--count", "2", "--figures", str(figures))
    assert status == 1
    assert "no sample at sf_hot" in capsys.readouterr().err


def test_sample_runs_are_read(tmp_path, capsys):
    runs = tmp_path / "runs"
    for corner in ("tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot"):
        for sample, (offset, step) in enumerate([(8.0, 3.4), (12.0, 3.6)], start=1):
            folder = runs / corner / "spec" / "sa_offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"trimmed_mv = 1.2\nuntrimmed_mv = {offset}\ncode = 13\n"
                                                f"step_mv = {step}\nnoise_uv = 290\nnoise_tran_uv = 320\n")
    status, record = run(tmp_path, "--count", "2", "--runs", str(runs))
    assert status == 0
    assert "earlier sa_offset runs" in record.read_text()
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert rows[0][:4] == ["tt", "2", "2", "10.20"]
    assert rows[0][4] == "3.50"

    (runs / "ss_hot" / "spec" / "sa_offset" / "ss_hot_sample_2" / "command.log").write_text(
        "untrimmed_mv = 12.0\nstep_mv = 3.6\nnoise_tran_uv = 320\n")
    status, _ = run(tmp_path, "--count", "2", "--runs", str(runs))
    assert status == 1
    assert "no noise_uv" in capsys.readouterr().err


FAKE_SIGNOFF = """#!/bin/sh
corner=$5
out=$9
for sample in 1 2; do
  folder=$out/spec/sa_offset/${corner}_sample_$sample
  mkdir -p $folder
  printf 'untrimmed_mv = 9.0\\nstep_mv = 3.5\\nnoise_uv = 300\\n' > $folder/command.log
done
echo "row sa_offset_trimmed, $STATUS_WORD on the schematic"
exit $STATUS
"""


@pytest.mark.parametrize("status, word, passes", [(0, "met", True), (1, "missed", True), (1, "crashed", False),
                                                  (2, "missed", False)])
def test_simulated_figures(tmp_path, capsys, monkeypatch, status, word, passes):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("STATUS", str(status))
    monkeypatch.setenv("STATUS_WORD", word)
    monkeypatch.setattr(yield_run, "TRANSISTOR_SAMPLES", 2)
    status_code, record = run(tmp_path, "--count", "1")
    if passes:
        assert status_code == 0
        assert "sa_offset runs made here" in record.read_text()
    else:
        assert status_code == 1
        assert "exited with status" in capsys.readouterr().err


def test_stopped_samples_are_listed_and_left_out(tmp_path):
    runs = tmp_path / "runs" / "tt" / "spec" / "sa_offset"
    for sample, text in ((1, "untrimmed_mv = 9.0\nstep_mv = 3.5\nnoise_tran_uv = 300\n"),
                         (2, "untrimmed_mv = 11.0\nstep_mv = 3.7\nnoise_tran_uv = 500\n"),
                         (3, "sa_offset failed: the state before SAE moves by 0.905 mV\n")):
        (runs / f"tt_sample_{sample}").mkdir(parents=True)
        (runs / f"tt_sample_{sample}" / "command.log").write_text(text)
    lost = []
    samples = yield_run.read_runs(tmp_path / "runs", "tt", "noise_tran_uv", lost=lost)
    assert [sample["untrimmed_mv"] for sample in samples] == [9.0, 11.0]
    assert lost == [("tt", "tt_sample_3", "the state before SAE moves by 0.905 mV")]
    with pytest.raises(MeasureError):
        yield_run.read_runs(tmp_path / "runs", "tt", "noise_tran_uv")


def test_too_few_ended_samples_fail(tmp_path):
    runs = tmp_path / "runs" / "tt" / "spec" / "sa_offset"
    for sample in range(1, 5):
        (runs / f"tt_sample_{sample}").mkdir(parents=True)
        text = ("sa_offset failed: all 18 decisions are 0\n" if sample > 1
                else "untrimmed_mv = 9\nstep_mv = 3\nnoise_tran_uv = 3\n")
        (runs / f"tt_sample_{sample}" / "command.log").write_text(text)
    with pytest.raises(MeasureError, match="at least 2 needed"):
        yield_run.read_runs(tmp_path / "runs", "tt", "noise_tran_uv", lost=[])
