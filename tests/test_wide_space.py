import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {"M1": 8, "M2": 10, "M3": 30}


def write(path, boxes, tops=("cell",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for metal, x1, y1, x2, y2 in boxes:
        cells[0].shapes(layout.layer(LAYERS[metal], 0)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths, env=None):
    done = subprocess.run([sys.executable, str(ROOT / "tools/wide_space.py"), *map(str, paths)],
                          capture_output=True, text=True, env=env)
    counts, places = {}, []
    for line in done.stdout.splitlines() if done.returncode != 2 else []:
        cell, rule, rest = line.split(" ", 2)
        if rest.startswith("at "):
            x, y = rest[4:-1].split(", ")
            places.append((rule, float(x), float(y)))
        else:
            counts[rule] = int(rest)
    return done, counts, places


def pair(metal, width_a, width_b, space, run_length):
    return [(metal, 0, 0, width_a, run_length), (metal, width_a + space, 0, width_a + space + width_b, run_length)]


def test_wide_lines_too_close_are_marked_at_their_centre(tmp_path):
    done, counts, places = run(write(tmp_path / "a.gds", pair("M3", 0.5, 0.5, 0.225, 3.44)))
    assert done.returncode == 1
    assert counts["M3.e"] == 1 and sum(counts.values()) == 1
    assert places == [("M3.e", pytest.approx(0.6125, abs=1e-3), pytest.approx(1.72, abs=1e-3))]


@pytest.mark.parametrize("metal, width, space, run_length, rule, marked", [
    ("M3", 0.5, 0.245, 3.44, "M3.e", 0),
    ("M3", 0.38, 0.225, 3.44, "M3.e", 0),
    ("M3", 0.40, 0.225, 3.44, "M3.e", 1),
    ("M3", 0.5, 0.225, 0.95, "M3.e", 0),
    ("M3", 0.5, 0.225, 1.05, "M3.e", 1),
    ("M1", 0.35, 0.2, 2.0, "M1.e", 1),
    ("M1", 0.35, 0.23, 2.0, "M1.e", 0),
    ("M1", 0.28, 0.2, 2.0, "M1.e", 0),
    ("M2", 10.5, 0.5, 12.0, "M2.f", 1),
    ("M2", 10.5, 0.5, 9.0, "M2.f", 0),
    ("M2", 10.5, 0.65, 12.0, "M2.f", 0),
])
def test_space_width_and_run_limits(tmp_path, metal, width, space, run_length, rule, marked):
    done, counts, _ = run(write(tmp_path / "a.gds", pair(metal, width, width, space, run_length)))
    assert counts[rule] == marked and sum(counts.values()) == marked
    assert done.returncode == (1 if marked else 0)


@pytest.mark.parametrize("widths", [(0.5, 0.2), (0.2, 0.5)])
def test_one_wide_line_is_enough_in_either_order(tmp_path, widths):
    done, counts, _ = run(write(tmp_path / "a.gds", pair("M3", *widths, 0.225, 3.0)))
    assert done.returncode == 1 and counts["M3.e"] == 1


@pytest.mark.parametrize("flip", [False, True])
def test_narrow_bar_with_a_short_wide_stub_is_clear(tmp_path, flip):
    # a 0.16 um bar with a 0.8 um stub under it, facing a narrow strap 0.185 um away over 2.38 um:
    # the wide part runs beside the strap for 0.8 um only
    boxes = [("M1", 11.56, 0.38, 14.56, 0.54), ("M1", 12.66, -0.868, 13.46, 0.54), ("M1", 11.87, 0.725, 14.25, 0.935)]
    if flip:
        boxes = [(metal, x1, -y2, x2, -y1) for metal, x1, y1, x2, y2 in boxes]
    done, counts, _ = run(write(tmp_path / "a.gds", boxes))
    assert done.returncode == 0 and sum(counts.values()) == 0


def test_every_layout_is_reported(tmp_path):
    done, counts, places = run(write(tmp_path / "a.gds", pair("M3", 0.5, 0.5, 0.3, 3.0)),
                               write(tmp_path / "b.gds", pair("M3", 0.5, 0.5, 0.225, 3.0)))
    assert done.returncode == 1 and len(places) == 1
    assert done.stdout.count("cell M3.e ") == 3


def test_missing_layout_fails(tmp_path):
    done, _, _ = run(tmp_path / "none.gds")
    assert done.returncode == 2 and "no such file" in done.stderr


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    done, _, _ = run(tmp_path / "bad.gds")
    assert done.returncode == 2 and "not read" in done.stderr


def test_two_top_cells_fail(tmp_path):
    done, _, _ = run(write(tmp_path / "a.gds", pair("M3", 0.5, 0.5, 0.3, 3.0), tops=("one", "two")))
    assert done.returncode == 2 and "top cells" in done.stderr


def test_missing_rule_values_fail(tmp_path):
    gds = write(tmp_path / "a.gds", pair("M3", 0.5, 0.5, 0.3, 3.0))
    done, _, _ = run(gds, env={"PDK_ROOT": str(tmp_path / "nokit"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "rule values not read" in done.stderr


def test_no_layout_given_fails():
    done, _, _ = run()
    assert done.returncode == 2


def test_planted_rail_riser_is_marked(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/rail_riser_xo_comp.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    (tmp_path / "run").mkdir()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "../layout/xo_comp.tcl"],
                   cwd=tmp_path / "run", check=True, capture_output=True, stdin=subprocess.DEVNULL, timeout=300)
    done, counts, places = run(tmp_path / "run/xo_comp.gds")
    assert done.returncode == 1 and counts["M3.e"] == 2 and sum(counts.values()) == 2
    assert [(x, y) for _, x, y in places] == [(-65.233, 90.235), (65.957, 90.235)]
