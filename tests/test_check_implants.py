"""Tests of the implant enclosure check"""

import pathlib
import subprocess
import sys

import klayout.db as db

LAYOUT = pathlib.Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import check_implants  # noqa: E402

TAP = (65, 44)
DIFF = (65, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def draw(boxes):
    """Make a one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    return layout, cell


def misses(layout, cell, implant, other):
    regions = {layer: check_implants.flat_region(layout, cell, layer) for layer in (NSDM, PSDM)}
    return check_implants.enclosure_misses(layout, cell, regions[implant], regions[other])


def run_command(layout, folder):
    """Write the layout as GDS and run the check on it as make does."""
    gds = folder / "case.gds"
    layout.write(str(gds))
    run = subprocess.run([sys.executable, str(LAYOUT / "check_implants.py"), str(gds)],
                         capture_output=True, text=True)
    print(run.stdout)
    return run


def test_enclosed_tap_passes():
    print("test: a p-tap inside psdm by 0.125 um on every side")
    layout, cell = draw([(TAP, 0, 0, 3, 0.34), (PSDM, -0.125, -0.125, 3.125, 0.465)])
    assert misses(layout, cell, PSDM, NSDM) == []


def test_flush_tap_end_fails():
    print("test: an n-tap whose nsdm stops at its right end")
    layout, cell = draw([(TAP, 0, 0, 3, 0.34), (NSDM, -0.125, -0.125, 3, 0.465)])
    found = misses(layout, cell, NSDM, PSDM)
    assert len(found) == 1
    assert found[0].second.bbox().center() == db.Point(3000, 170)


def test_short_enclosure_fails():
    print("test: an n-diffusion inside nsdm by 0.12 um at its top")
    layout, cell = draw([(DIFF, 0, 0, 1, 0.5), (NSDM, -0.125, -0.125, 1.125, 0.62)])
    assert len(misses(layout, cell, NSDM, PSDM)) == 1


def test_butted_junction_passes():
    print("test: an n-diffusion butted onto a p-tap, each implant stopping at the joint")
    layout, cell = draw([
        (DIFF, 0, 0, 1, 0.5), (NSDM, -0.125, -0.125, 1, 0.625),
        (TAP, 1, 0, 1.5, 0.5), (PSDM, 1, -0.125, 1.625, 0.625),
    ])
    assert misses(layout, cell, NSDM, PSDM) == []
    assert misses(layout, cell, PSDM, NSDM) == []


def test_command_fails_on_a_miss(tmp_path):
    print("test: the command exits 1 and names the rule and place of a miss")
    layout, _ = draw([(TAP, 0, 0, 3, 0.34), (PSDM, 0, -0.125, 3.125, 0.465), (NSDM, 0, 1, 1, 2)])
    run = run_command(layout, tmp_path)
    assert run.returncode == 1
    assert "psd.5a" in run.stdout and "misses: 1" in run.stdout
    assert "at (0, 0.17)" in run.stdout


def test_command_fails_on_a_missing_file(tmp_path):
    print("test: the command fails when the GDS is missing")
    run = subprocess.run([sys.executable, str(LAYOUT / "check_implants.py"), str(tmp_path / "none.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_command_fails_without_an_implant(tmp_path):
    print("test: the command fails on a layout with a tap and no nsdm")
    layout, _ = draw([(TAP, 0, 0, 3, 0.34), (PSDM, -0.125, -0.125, 3.125, 0.465)])
    run = run_command(layout, tmp_path)
    assert run.returncode == 1
    assert "no nsdm" in run.stdout
