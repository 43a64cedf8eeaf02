# ---------------------------------------------------------------------------
# test_plots.py  datasheet plots from a typed-in sign-off run
# ---------------------------------------------------------------------------
import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE_PLOTS = ["access_corners", "offset_trim", "trim_transfer"]


def plots_module():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "img" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lay_out(folder, drop_figure=None, drop_row=None):
    """A run folder as signoff leaves it, from the typed-in tables."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values = (CASES / "plot_values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join(line for line in values if line != drop_row) + "\n")

    logs = {}
    with open(CASES / "plot_figures.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            if (entry["bench"], entry["corner"], entry["figure"]) == drop_figure:
                continue
            logs.setdefault((entry["bench"], entry["corner"]), []).append(f"{entry['figure']} = {entry['value']}")
    for (bench, corner), lines in logs.items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        log = "run.log" if bench == "sa_trim" else "command.log"
        (run / log).write_text("\n".join(["ngspice or bench chatter", *lines]) + "\n")
    return folder


def draw(tmp_path, run, names=TABLE_PLOTS):
    out = tmp_path / "plots"
    status = plots_module().main([str(run), "--out", str(out), "--only", ",".join(names)])
    return status, out


def test_table_plots_are_drawn(tmp_path):
    status, out = draw(tmp_path, lay_out(tmp_path / "run"))
    assert status == 0
    for name in TABLE_PLOTS:
        path = out / f"{name}.png"
        assert path.is_file()
        assert 1_000 < path.stat().st_size < 100_000
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("plot, missing, named", [
    ("access_corners", ("macro", "ss_hot", "model_access_ns"), "macro.model_access_ns at ss_hot"),
    ("access_corners", ("macro", "tt", "access_ns"), "macro.access_ns at tt"),
    ("trim_transfer", ("model", "fs_cold", "step_mv"), "model.step_mv at fs_cold"),
    ("trim_transfer", ("sa_trim", "sf_hot", "offset_c31_mv"), "sa_trim.offset_c31_mv at sf_hot"),
])
def test_missing_figure_fails_by_name(tmp_path, capsys, plot, missing, named):
    status, out = draw(tmp_path, lay_out(tmp_path / "run", drop_figure=missing), [plot])
    assert status == 1
    assert named in capsys.readouterr().err
    assert not (out / f"{plot}.png").exists()


def test_missing_sample_fails_by_name(tmp_path, capsys):
    run = lay_out(tmp_path / "run", drop_row="sa_offset_trimmed,tt sample 7,0.18,mV,layout")
    status, out = draw(tmp_path, run, ["offset_trim"])
    assert status == 1
    assert "sa_offset_trimmed lacks tt sample 7" in capsys.readouterr().err
    assert not (out / "offset_trim.png").exists()


def test_missing_macro_record_fails(tmp_path, capsys):
    status, _ = draw(tmp_path, lay_out(tmp_path / "run"), ["read_cycle", "calibration_search"])
    assert status == 1
    assert "plan.json is missing" in capsys.readouterr().err


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        draw(tmp_path, lay_out(tmp_path / "run"), ["eye_diagram"])
    assert exit_status.value.code == 2
