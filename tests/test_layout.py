"""The kit's rule hvdifftap.23, which signoff's KLayout deck does not hold, on the drawn pixel: the runset
layout/hvi_spacing.drc passes the pixel as drawn and fails it with its substrate tap moved 0.01 um towards the
select's hvi (the deliberate test bug in tests/cases/pixel_tap_near_hvi.patch)."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
RUNSET = ROOT / "layout" / "hvi_spacing.drc"


def hvi_spacing_of_pixel(folder, patch=None):
    """Draw the pixel and run the rule on it through the Makefile's own targets, in a copy of the layout
    scripts, patched if asked."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    if patch is not None:
        subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    return subprocess.run(
        ["make", "-s", "hvi-spacing", "LAYOUTS=pixel"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )


def test_drawn_pixel_keeps_hvi_spacing(tmp_path):
    run = hvi_spacing_of_pixel(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "pixel.gds: hvdifftap.23, 0 finding(s)" in run.stdout


def test_tap_moved_towards_hvi_is_found(tmp_path):
    run = hvi_spacing_of_pixel(tmp_path, CASES / "pixel_tap_near_hvi.patch")
    assert run.returncode != 0
    assert "pixel.gds: hvdifftap.23, 1 finding(s)" in run.stdout


def test_missing_gds_fails(tmp_path):
    gds, report = tmp_path / "pixel.gds", tmp_path / "pixel.hvi.lyrdb"
    run = subprocess.run(
        ["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", str(RUNSET)],
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode != 0
    assert "no GDS at" in run.stdout + run.stderr
