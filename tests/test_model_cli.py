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
from model.export import ExportError, end_point  # noqa: E402
from model.export import main as export  # noqa: E402

# The delivered file, and one of the current form from a tt run made on this branch
FILES = {"delivered": fitted.FITTED}
LOADED = {name: fitted.load(path) for name, path in FILES.items()}
PROVENANCE, CORNERS = LOADED["delivered"]
CASES = [(file, corner) for file, (_, corners) in LOADED.items() for corner in corners]
SOURCES = ("oscillator", "pump", "edges", "resistor", "tuning")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def rows():
    """The model at every reference of the run, file by file and corner by corner."""
    return {(file, name): [fitted.evaluate(corner, reference["fref_hz"]) for reference in corner.run_references]
            for file, (_, corners) in LOADED.items() for name, corner in corners.items()}


# PROVENANCE

@pytest.mark.parametrize("file", FILES)
def test_file_says_what_made_it(file):
    data = json.loads(FILES[file].read_text())
    assert "model/export.py" in data["generated_by"]
    assert "loop_model" in data["run"]
    assert "Generated file" in data["note"]


def test_delivered_file_holds_every_corner():
    assert sorted(CORNERS) == sorted(fitted.CORNERS)


def test_delivered_file_holds_both_ends():
    assert PROVENANCE["format"] == fitted.FORMAT
    assert all(sorted(corner.ends) == sorted(fitted.ENDS) for corner in CORNERS.values())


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

@pytest.mark.parametrize("case", CASES)
def test_every_reference_agrees_with_the_run(rows, case):
    file, name = case
    for reference, row in zip(LOADED[file][1][name].run_references, rows[case]):
        printed, run = reference["printed"], row["run"]
        assert f"{reference['fref_hz'] / 1e6:.4f}" == printed["mhz"]
        assert (str(run.bank), str(run.trim)) == (printed["bank"], printed["trim"])
        assert f"{run.vc:.4f}" == printed["vc"]
        assert f"{run.lock_time_us:.3f}" == printed["lock_us"]
        assert f"{row['bandwidth_hz'] / 1e6:.3f}" == printed["bw_mhz"]
        assert f"{row['margin_deg']:.2f}" == printed["pm_deg"]


@pytest.mark.parametrize("case", CASES)
def test_summary_agrees_with_the_run(rows, case):
    file, name = case
    figures = LOADED[file][1][name].run_figures
    bandwidths = [row["bandwidth_hz"] / 1e6 for row in rows[case]]
    assert f"{max(row['run'].lock_time_us for row in rows[case]):.3f}" == figures["lock_time_us"]
    assert f"{min(bandwidths):.3f}" == figures["bw_min_mhz"]
    assert f"{max(bandwidths):.3f}" == figures["bw_max_mhz"]
    assert f"{min(row['margin_deg'] for row in rows[case]):.3f}" == figures["pm_min_deg"]


@pytest.mark.parametrize("case", CASES)
def test_jitter_at_both_ends_agrees_with_the_run(rows, case):
    file, name = case
    corner = LOADED[file][1][name]
    figures = corner.run_figures
    for end, row in zip(fitted.ENDS, (rows[case][0], rows[case][-1])):
        model = row["jitter_s"]["total"] * 1e12
        measured = corner.ends[end].measured_at
        assert (measured["bank"], measured["trim"]) == (row["run"].bank, row["run"].trim)
        assert f"{model:.3f}" == figures[f"jitter_{end}_ps"]


@pytest.mark.parametrize("case", CASES)
def test_worse_end_and_phase_noise_agree_with_the_run(rows, case):
    file, name = case
    corner = LOADED[file][1][name]
    figures = corner.run_figures
    ends = dict(zip(fitted.ENDS, (rows[case][0], rows[case][-1])))
    worse = max(ends, key=lambda end: ends[end]["jitter_s"]["total"])
    assert worse in corner.ends
    assert f"{ends[worse]['jitter_s']['total'] * 1e12:.3f}" == figures["jitter_ps"]
    for source in SOURCES:
        assert f"{ends[worse]['jitter_s'][source] * 1e12:.3f}" == figures[f"jitter_{source}_ps"]
    block = corner.ends[worse]
    assert f"{block.tuning_gain:.4f}" == figures["tuning_gain"]
    assert f"{float(block.tuning(1e6)) ** 0.5 * 1e9:.1f}" == figures["tuning_1mhz_nv"]
    assert f"{fitted.phase_noise_1mhz(corner):.1f}" == figures["pn_1mhz_dbc"]


@pytest.mark.parametrize("file", FILES)
def test_a_reference_takes_the_nearer_end(file):
    for corner in LOADED[file][1].values():
        middle = 0.5 * (corner.fref_min + corner.fref_max)
        below = "fref_min" if "fref_min" in corner.ends else "fref_max"
        assert corner.nearer_end(corner.fref_min) == below
        assert corner.nearer_end(middle - 1) == below
        assert corner.nearer_end(middle) == "fref_max"
        assert corner.nearer_end(corner.fref_max) == "fref_max"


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


def test_bottom_end_names_its_own_block_noise():
    done = cli("--corner", "tt", "--fref", "192")
    assert done.returncode == 0
    corner = CORNERS["tt"]
    jitter = next(line for line in done.stdout.splitlines() if line.strip().startswith("jitter, estimate"))
    assert corner.run_figures["jitter_fref_min_ps"] in jitter.split()
    measured = corner.ends["fref_min"].measured_at
    assert f"bank {measured['bank']}, trim {measured['trim']} and 192 MHz" in done.stdout


def test_corner_missing_from_the_file_is_refused(tmp_path):
    data = json.loads(fitted.FITTED.read_text())
    del data["corners"]["slow"]
    path = tmp_path / "fitted.json"
    path.write_text(json.dumps(data))
    done = cli("--fitted", str(path), "--corner", "slow")
    assert done.returncode == 1
    assert "holds no corner slow" in done.stderr


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(format=3), "format 3"),
    (lambda data: data["corners"]["tt"]["noise"].pop("fref_min"), "no block noise at fref_min"),
])
def test_malformed_file_is_refused(tmp_path, change, message):
    data = json.loads(fitted.FITTED.read_text())
    change(data)
    path = tmp_path / "fitted.json"
    path.write_text(json.dumps(data))
    with pytest.raises(fitted.FittedError, match=message):
        fitted.load(path)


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

@pytest.mark.parametrize("names", [("tt", "tt"), ("tt", "typical")])
def test_generator_takes_one_folder_a_corner(tmp_path, names):
    with pytest.raises(SystemExit) as stop:
        export(["--run", "test", "-o", str(tmp_path / "out.json"), *(str(tmp_path / name) for name in names)])
    assert stop.value.code == 2


def test_generator_refuses_an_unfinished_run(tmp_path, capsys):
    folders = [tmp_path / name for name in fitted.CORNERS]
    for folder in folders:
        folder.mkdir()
    output = tmp_path / "out.json"
    assert export(["--run", "test", "-o", str(output), *map(str, folders)]) == 1
    assert "model.export:" in capsys.readouterr().err
    assert not output.exists()


def test_generator_refuses_an_end_without_its_folder(tmp_path):
    reference = {"fref_hz": 192e6, "printed": {"mhz": "192.0000", "bank": "4", "trim": "16", "vc": "0.5525"}}
    with pytest.raises(ExportError, match="is missing"):
        end_point(tmp_path / "noise_fref_min", 1.2, reference)


def test_missing_file_names_its_generator(tmp_path):
    with pytest.raises(fitted.FittedError, match="model.export"):
        fitted.load(tmp_path / "fitted.json")
