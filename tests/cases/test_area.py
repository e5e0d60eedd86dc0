"""Floorplan area of the layout generator against the area that signoff measures."""

import json
import shutil
import subprocess

import pytest

from lodegrid_sizer.layout import cells

CONFIG = "signoff/track_hold.toml"


@pytest.fixture(scope="module")
def figures(built_copy):
    """Figures of report.json from an lvs run of signoff on the built copy."""
    assert shutil.which("signoff"), "signoff is not on PATH, so the area cannot be measured"
    run = subprocess.run(["signoff", "run", CONFIG, "--only", "lvs"], cwd=built_copy,
                         capture_output=True, text=True, timeout=600)
    report = built_copy / "build" / "signoff" / "track_hold" / "report.json"
    assert report.is_file(), f"signoff wrote no report.json:\n{run.stdout}\n{run.stderr}"
    return json.loads(report.read_text())["figures"]


@pytest.mark.parametrize("cell", ["track_hold", "switch_core", "hold_cap"])
def test_floorplan_area_matches_signoff(figures, design_dir, cell):
    """At the committed sizing, within 1 %."""
    key = f"{cell}.area_um2"
    assert key in figures, sorted(figures)
    assert cells.area_um2(design_dir, cell) == pytest.approx(figures[key], rel=0.01)

