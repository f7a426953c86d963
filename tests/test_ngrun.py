import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402

CELLS = """.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt pump up dn out vdd vss
xs out up vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends pump
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends chain
"""

DECK = """* test
.include {cells}
vdd vdd 0 1.2
xdut in out vdd 0 chain
.control
tran 1p 1n
wrdata {out} v(out)
print all > {op}
.endc
.end
"""


def folder_with(tmp_path, name, cells):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    return folder


def deck(folder, out="out.txt", op=None):
    return DECK.format(cells=folder / "cells.spice", out=out, op=op or folder / "run.op")


# CACHE KEY
def test_key_ignores_paths_and_unused_cells(tmp_path):
    first = folder_with(tmp_path, "a", CELLS)
    second = folder_with(tmp_path, "b", CELLS.replace("w=2u l=0.5u", "w=4u l=0.5u"))
    assert ngrun._key(first, deck(first)) == ngrun._key(second, deck(second))


def test_key_follows_a_used_cell_through_a_continued_line(tmp_path):
    first = folder_with(tmp_path, "a", CELLS)
    second = folder_with(tmp_path, "b", CELLS.replace("w=0.5u l=0.13u", "w=0.6u l=0.13u"))
    assert ngrun._key(first, deck(first)) != ngrun._key(second, deck(second))


def test_missing_include_is_never_reused(tmp_path):
    folder = tmp_path / "a"
    folder.mkdir()
    assert ngrun._key(folder, deck(folder)) is None


# OUTPUTS
def test_outputs_inside_the_folder(tmp_path):
    folder = folder_with(tmp_path, "a", CELLS)
    assert sorted(ngrun._outputs(folder, deck(folder))) == ["out.txt", "run.op"]


def test_output_elsewhere_is_never_reused(tmp_path):
    folder = folder_with(tmp_path, "a", CELLS)
    assert ngrun._outputs(folder, deck(folder, op=tmp_path / "elsewhere.op")) is None
