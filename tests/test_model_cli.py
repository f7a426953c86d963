import json
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fitted  # noqa: E402
from model.__main__ import main  # noqa: E402
from model.export import main as export  # noqa: E402

PROVENANCE, CORNERS = fitted.load()
SOURCES = ("oscillator", "pump", "edges", "resistor", "tuning")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def rows():
    """The model at every reference of the run, corner by corner."""
    return {name: [fitted.evaluate(corner, reference["fref_hz"]) for reference in corner.run_references]
            for name, corner in CORNERS.items()}


# PROVENANCE

def test_file_says_what_made_it():
    data = json.loads(fitted.FITTED.read_text())
    assert "model/export.py" in data["generated_by"]
    assert "loop_model" in data["run"]
    assert "Generated file" in data["note"]
    assert sorted(CORNERS) == sorted(fitted.CORNERS)


def test_nothing_that_runs_a_bench_reads_the_file():
    reference = re.compile(r"fitted\.json|model\.fitted|from model import[^\n]*\bfitted\b|from \. import fitted")
    readers = [path for folder in ("benches", "tests/logic") for path in (ROOT / folder).rglob("*.py")
               if reference.search(path.read_text())]
    assert readers == []
    imported = subprocess.run(
        [sys.executable, "-c", "import sys; sys.path.insert(0, 'benches'); import loop_model, rtl_loop; "
                               "print(sorted(m for m in sys.modules if m.startswith('model.')))"],
        cwd=ROOT, capture_output=True, text=True, check=True)
    assert "model.fitted" not in imported.stdout


# AGREEMENT WITH THE RUN

@pytest.mark.parametrize("name", fitted.CORNERS)
def test_every_reference_agrees_with_the_run(rows, name):
    for reference, row in zip(CORNERS[name].run_references, rows[name]):
        printed, run = reference["printed"], row["run"]
        assert f"{reference['fref_hz'] / 1e6:.4f}" == printed["mhz"]
        assert (str(run.bank), str(run.trim)) == (printed["bank"], printed["trim"])
        assert f"{run.vc:.4f}" == printed["vc"]
        assert f"{run.lock_time_us:.3f}" == printed["lock_us"]
        assert f"{row['bandwidth_hz'] / 1e6:.3f}" == printed["bw_mhz"]
        assert f"{row['margin_deg']:.2f}" == printed["pm_deg"]


@pytest.mark.parametrize("name", fitted.CORNERS)
def test_summary_agrees_with_the_run(rows, name):
    figures = CORNERS[name].run_figures
    bandwidths = [row["bandwidth_hz"] / 1e6 for row in rows[name]]
    assert f"{max(row['run'].lock_time_us for row in rows[name]):.3f}" == figures["lock_time_us"]
    assert f"{min(bandwidths):.3f}" == figures["bw_min_mhz"]
    assert f"{max(bandwidths):.3f}" == figures["bw_max_mhz"]
    assert f"{min(row['margin_deg'] for row in rows[name]):.3f}" == figures["pm_min_deg"]


@pytest.mark.parametrize("name", fitted.CORNERS)
def test_jitter_at_the_top_reference_agrees_with_the_run(rows, name):
    corner = CORNERS[name]
    figures, top = corner.run_figures, rows[name][-1]
    assert corner.noise.measured_at["bank"] == top["run"].bank
    assert corner.noise.measured_at["trim"] == top["run"].trim
    assert f"{top['jitter_s']['total'] * 1e12:.3f}" == figures["jitter_fref_max_ps"]
    for source in SOURCES:
        assert f"{top['jitter_s'][source] * 1e12:.3f}" == figures[f"jitter_{source}_ps"]
    worst = max(rows[name][0]["jitter_s"]["total"], top["jitter_s"]["total"])
    assert f"{worst * 1e12:.3f}" == figures["jitter_ps"]
    assert f"{fitted.phase_noise_1mhz(corner):.1f}" == figures["pn_1mhz_dbc"]
    assert f"{corner.noise.tuning_gain:.4f}" == figures["tuning_gain"]
    assert f"{float(corner.noise.tuning(1e6)) ** 0.5 * 1e9:.1f}" == figures["tuning_1mhz_nv"]


@pytest.mark.parametrize("name", fitted.CORNERS)
def test_jitter_at_the_bottom_reference_stays_near_the_run(rows, name):
    """The run estimated the bottom end from block noise at its own lock point, but those files
    were overwritten by the top end's, which is all the fitted file holds. The gap is the
    difference between the two points' block noise (doc/notes/model-as-delivered.md).
    """
    run = float(CORNERS[name].run_figures["jitter_fref_min_ps"])
    model = rows[name][0]["jitter_s"]["total"] * 1e12
    assert abs(model - run) <= 0.03


# COMMAND LINE

def test_default_prints_the_top_reference_of_tt(capsys):
    top = CORNERS["tt"].run_references[-1]
    assert top["fref_hz"] == 200e6
    assert main([]) == 0
    out = capsys.readouterr().out
    for label, value, unit in (("bandwidth", top["printed"]["bw_mhz"], "MHz"),
                               ("phase margin", top["printed"]["pm_deg"], "deg"),
                               ("lock time", top["printed"]["lock_us"], "us"),
                               ("jitter, estimate", CORNERS["tt"].run_figures["jitter_fref_max_ps"], "ps rms")):
        line = next(line for line in out.splitlines() if line.strip().startswith(label))
        assert value in line.split() and unit in line
    assert PROVENANCE["run"] in out


@pytest.mark.parametrize("args, message", [
    (["--fref", "201"], "outside the reference range"),
    (["--fref", "191.99"], "outside the reference range"),
    (["--fref", "abc"], "is not a frequency in MHz"),
    (["--fref", "nan"], "not a finite frequency"),
    (["--corner", "ff"], "invalid choice"),
])
def test_bad_input_is_refused(args, message):
    done = cli(*args)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


def test_plot_without_matplotlib_fails_clearly(monkeypatch, tmp_path, capsys):
    import importlib.util
    find_spec = importlib.util.find_spec
    monkeypatch.setattr(importlib.util, "find_spec",
                        lambda name, *rest: None if name == "matplotlib" else find_spec(name, *rest))
    assert main(["--plot", str(tmp_path / "lock.png")]) == 1
    assert "needs matplotlib" in capsys.readouterr().err
    assert not (tmp_path / "lock.png").exists()


def test_plot_writes_the_lock_transient(tmp_path):
    path = tmp_path / "lock.png"
    assert main(["--corner", "slow", "--fref", "196", "--plot", str(path)]) == 0
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# GENERATOR

def test_generator_needs_one_folder_a_corner(tmp_path):
    with pytest.raises(SystemExit) as stop:
        export(["--run", "test", "-o", str(tmp_path / "out.json"), str(tmp_path / "tt")])
    assert stop.value.code == 2


def test_generator_refuses_an_unfinished_run(tmp_path, capsys):
    folders = [tmp_path / name for name in fitted.CORNERS]
    for folder in folders:
        folder.mkdir()
    output = tmp_path / "out.json"
    assert export(["--run", "test", "-o", str(output), *map(str, folders)]) == 1
    assert "model.export:" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_names_its_generator(tmp_path):
    with pytest.raises(fitted.FittedError, match="model.export"):
        fitted.load(tmp_path / "fitted.json")
