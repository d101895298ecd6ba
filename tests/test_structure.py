"""The structure check on test pixels drawn by tests/cases/structure_layouts.py."""

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from proxel import layers
from proxel.checks import structure
from cases import structure_layouts as cases

ROOT = Path(__file__).resolve().parent.parent


def run(path, cell=None, openings=None):
    """Runs the check's function and its command line on one file; both must agree."""
    report = structure.check(path, cell, openings)
    command = [sys.executable, "-m", "proxel.checks.structure", str(path)]
    if cell:
        command += ["--cell", cell]
    if openings:
        command += ["--openings", str(openings)]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60)
    assert result.stdout.strip() == report.text()
    assert result.returncode == (0 if report.passed else 1)
    return report


def written(tmp_path, layout, name="pixel.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def findings(report, text):
    return [line for line in report.findings if text in line]


def only(report, text):
    """Every finding of the report carries `text`, and there is at least one."""
    assert report.reason is None
    assert report.findings
    assert all(text in line for line in report.findings), report.text()


def openings_file(tmp_path, *entries):
    path = tmp_path / "openings.toml"
    path.write_text("".join(f'[[opening]]\nedge = "{edge}"\noffset = {offset}\nwidth = {width}\nmetal = "{metal}"\n\n'
                            for edge, offset, width, metal in entries))
    return path


# clean pixel

def test_clean_pixel_passes(tmp_path):
    layout, _ = cases.pixel()
    report = run(written(tmp_path, layout))
    assert report.passed, report.text()
    assert report.text().splitlines()[-1] == "structure: pass"


def test_clean_pixel_without_boundary_uses_its_extent(tmp_path):
    layout, cell = cases.pixel()
    cell.shapes(layout.layer(*layers.PRBOUNDARY)).clear()
    report = run(written(tmp_path, layout))
    assert report.passed, report.text()
    assert report.lines[0] == "cell pixel, box (0.00, 0.00) to (50.00, 50.00) um (extent)"


# fence

@pytest.mark.parametrize("via, x, y", [
    (layers.VIA1, 20.0, 0.5),
    (layers.VIA4, 49.5, 30.0),
    (layers.VIA2, 0.5, 0.5),
])
def test_missing_fence_via_fails(tmp_path, via, x, y):
    layout, cell = cases.pixel()
    cases.remove_via(layout, cell, via, x, y)
    report = run(written(tmp_path, layout))
    only(report, "fence via missing")
    assert report.findings == [f"fence via missing: {layers.NAMES[via]} near ({x:.2f}, {y:.2f}) um"]
    assert report.text().splitlines()[-1] == "structure: FAIL (1 findings)"


def test_cut_strip_fails(tmp_path):
    layout, cell = cases.pixel()
    cases.cut_strip(layout, cell, layers.METAL3, "left", 25.0, 0.2)
    report = run(written(tmp_path, layout))
    assert findings(report, "fence open on Metal3 near (0.50, 25.00) um")
    assert findings(report, "fence via missing: Via2")
    assert findings(report, "fence via missing: Via3")
    assert not findings(report, "Via1") and not findings(report, "Via4")


def test_cut_strip_at_listed_opening_passes(tmp_path):
    layout, cell = cases.pixel()
    cases.cut_strip(layout, cell, layers.METAL3, "left", 25.0, 0.2)
    report = run(written(tmp_path, layout), openings=openings_file(tmp_path, ("left", 25.0, 0.2, "Metal3")))
    assert report.passed, report.text()
    assert "fence Metal3: closed, listed openings: 1" in report.lines


def test_cut_strip_away_from_listed_opening_fails(tmp_path):
    layout, cell = cases.pixel()
    cases.cut_strip(layout, cell, layers.METAL3, "left", 25.0, 0.2)
    cases.cut_strip(layout, cell, layers.METAL3, "top", 12.0, 0.2)
    report = run(written(tmp_path, layout), openings=openings_file(tmp_path, ("left", 25.0, 0.2, "Metal3")))
    assert report.findings
    assert findings(report, "fence open on Metal3 near (12.00, 49.50) um")
    assert not findings(report, "(0.50, 25.00)")


def test_listed_opening_does_not_excuse_another_metal(tmp_path):
    layout, cell = cases.pixel()
    cases.cut_strip(layout, cell, layers.METAL2, "left", 25.0, 0.2)
    report = run(written(tmp_path, layout), openings=openings_file(tmp_path, ("left", 25.0, 0.2, "Metal3")))
    assert findings(report, "fence open on Metal2 near (0.50, 25.00) um")
    assert findings(report, "fence via missing: Via1")


# ground plate

def test_missing_ground_plate_fails(tmp_path):
    layout, cell = cases.pixel()
    for spec in (layers.METAL5, layers.slit(layers.METAL5)):
        cases.erase(layout, cell, spec, *cases.join_box())
        cases.erase(layout, cell, spec, *cases.plate_box())
    report = run(written(tmp_path, layout))
    only(report, "ground plate missing")


def test_ground_plate_cut_off_from_fence_fails(tmp_path):
    layout, cell = cases.pixel()
    cases.erase(layout, cell, layers.METAL5, *cases.join_box())
    report = run(written(tmp_path, layout))
    only(report, "ground plate not on GND")


def test_no_shield_fails(tmp_path):
    layout, cell = cases.pixel()
    for spec in (layers.TOPMETAL1, layers.slit(layers.TOPMETAL1)):
        cell.shapes(layout.layer(*spec)).clear()
    report = run(written(tmp_path, layout))
    only(report, "no shield")


# guard ring

@pytest.mark.parametrize("specs", [
    (layers.ACTIV, layers.PSD, layers.CONT, layers.METAL1),
    (layers.METAL1,),
], ids=["ring", "metal1"])
def test_open_guard_ring_fails(tmp_path, specs):
    layout, cell = cases.pixel()
    for spec in specs:
        cases.erase(layout, cell, spec, 2.3, 24.0, 3.1, 25.0)
    report = run(written(tmp_path, layout))
    assert findings(report, "guard ring missing or open")
    assert findings(report, "device outside a guard ring near (7.00, 6.50) um")
    assert len(report.findings) == 2


def test_device_outside_guard_ring_fails(tmp_path):
    layout, cell = cases.pixel()
    cases.move_device(layout, cell, 20.0, 1.2)
    report = run(written(tmp_path, layout))
    assert report.findings == ["device outside a guard ring near (21.00, 1.70) um"]


# coverage

@pytest.mark.parametrize("percent, passes", [(60.1, False), (59.9, True)])
def test_metal1_coverage(tmp_path, percent, passes):
    layout, cell = cases.pixel()
    cases.metal1_block(layout, cell, percent)
    report = run(written(tmp_path, layout))
    line = f"coverage Metal1: {percent:.2f}%"
    assert report.passed == passes, report.text()
    assert (line in report.lines) == passes
    assert (report.findings == [f"{line} over 60%"]) != passes


@pytest.mark.parametrize("percent, passes", [(70.1, False), (69.9, True)])
def test_topmetal2_coverage(tmp_path, percent, passes):
    layout, cell = cases.pixel()
    cases.sensor_plate(layout, cell, percent)
    report = run(written(tmp_path, layout))
    line = f"coverage TopMetal2: {percent:.2f}%"
    assert report.passed == passes, report.text()
    assert (line in report.lines) == passes
    assert (report.findings == [f"{line} over 70%"]) != passes


# slit ratio

@pytest.mark.parametrize("hole", [False, True], ids=["solid", "hole near a corner"])
@pytest.mark.parametrize("height, passes", [(9.44, False), (9.76, True)])
def test_metal4_plate_slit_ratio(tmp_path, height, passes, hole):
    # a 60 um pixel keeps the 40 um plate under the coverage limit; grown by 17.5 um, a hole near the corner
    # would swallow the whole of the opened plate
    size = 60.0
    layout, cell = cases.pixel(size)
    cases.plate(layout, cell, layers.METAL4, 10.0, 10.0, 40.0, [(15.0, 15.0, 10.0, height)])
    area = 40.0 * 40.0
    if hole:
        cases.erase(layout, cell, layers.METAL4, 12.0, 42.0, 17.0, 47.0)
        area -= 25.0
    report = run(written(tmp_path, layout))
    line = f"slit ratio Metal4 plate near (30.00, 30.00) um: {100 * 10.0 * height / area:.2f}%"
    assert report.passed == passes, report.text()
    assert (line in report.lines) == passes
    assert (report.findings == [f"{line} under 6%"]) != passes


def test_plate_under_35_um_is_not_measured(tmp_path):
    layout, cell = cases.pixel()
    cases.plate(layout, cell, layers.METAL4, 8.0, 8.0, 34.0, [])
    report = run(written(tmp_path, layout))
    assert report.passed, report.text()
    assert not [line for line in report.lines if line.startswith("slit ratio Metal4")]


@pytest.mark.parametrize("failing", [layers.METAL3, layers.METAL4], ids=["metal3", "metal4"])
@pytest.mark.parametrize("first", ["failing", "passing"])
def test_failing_plate_of_two_is_reported(tmp_path, failing, first):
    passing = layers.METAL4 if failing == layers.METAL3 else layers.METAL3
    plates = {failing: 7.965, passing: 8.235}
    order = [failing, passing] if first == "failing" else [passing, failing]
    layout, cell = cases.pixel()
    for metal in order:
        cases.plate(layout, cell, metal, 7.0, 7.0, 36.0, [(13.2, 14.0, 9.6, plates[metal])])
    report = run(written(tmp_path, layout))
    assert report.findings == [f"slit ratio {layers.NAMES[failing]} plate near (25.00, 25.00) um: 5.90% under 6%"]
    assert f"slit ratio {layers.NAMES[passing]} plate near (25.00, 25.00) um: 6.10%" in report.lines


# inputs that cannot be checked

def cannot_check(report):
    assert report.reason is not None
    assert report.text().splitlines()[-1].startswith("structure: FAIL (cannot check: ")
    return report.reason


def test_missing_file_cannot_be_checked(tmp_path):
    assert "no file" in cannot_check(run(tmp_path / "absent.gds"))


def test_empty_file_cannot_be_checked(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert "unreadable GDS" in cannot_check(run(path))


def test_random_bytes_cannot_be_checked(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert "unreadable GDS" in cannot_check(run(path))


def test_truncated_gds_cannot_be_checked(tmp_path):
    layout, _ = cases.pixel()
    path = written(tmp_path, layout)
    path.write_bytes(path.read_bytes()[:3000])
    cannot_check(run(path))


def test_missing_cell_cannot_be_checked(tmp_path):
    layout, _ = cases.pixel()
    assert "no cell nokit_pixel" in cannot_check(run(written(tmp_path, layout), cell="nokit_pixel"))


def test_bad_opening_cannot_be_checked(tmp_path):
    layout, _ = cases.pixel()
    path = written(tmp_path, layout)
    openings = openings_file(tmp_path, ("left", 25.0, 0.2, "Metal5"))
    assert "metal must be one of" in cannot_check(run(path, openings=openings))


# the pixel shell

@pytest.fixture(scope="module")
def shell(tmp_path_factory):
    from proxel import build
    folder = tmp_path_factory.mktemp("shell")
    build.build(["pixel_shell"], gds_dir=folder, cell_dir=folder)
    return folder / "pixel_shell.gds"


def test_pixel_shell_passes(shell):
    report = run(shell)
    assert report.passed, report.text()
    assert "ground plate: on the fence's net" in report.lines


def test_pixel_shell_plates_carry_their_slits(shell):
    report = run(shell)
    measured = [line for line in report.lines if line.startswith("slit ratio")]
    assert [line.split(" plate")[0] for line in measured] == [
        "slit ratio Metal5", "slit ratio TopMetal1", "slit ratio TopMetal2"]
