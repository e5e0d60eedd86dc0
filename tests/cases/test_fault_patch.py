import os
from pathlib import Path
import shutil
import subprocess
import sys

import pytest

PATCH = Path("tests/faults/quarter_boost_cap.patch")


def clean_copy(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "lodegrid_sizer", copy / "lodegrid_sizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(root / "designs", copy / "designs")
    return copy


def test_patch_says_it_is_a_test_bug(root):
    head = (root / PATCH).read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head


def test_patch_applies_to_clean_copy(root, tmp_path):
    copy = clean_copy(root, tmp_path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(root / PATCH)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sizing.toml" not in result.stdout


def bare_environment(copy):
    """Only the copy's sources and the kit, whose model bins the decode reads."""
    return {"PYTHONPATH": str(copy), "PDK_ROOT": os.environ["PDK_ROOT"]}


def test_patch_quarters_boost_cap_in_decode(root, tmp_path):
    copy = clean_copy(root, tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(root / PATCH)], cwd=copy, check=True,
                   capture_output=True)
    script = ("from lodegrid_sizer import design\n"
              "d, g, s = design.load('designs/track_hold')\n"
              "print(s['cboost'].area, s['chold'].area)\n")
    out = subprocess.run([sys.executable, "-c", script], cwd=copy, check=True, capture_output=True,
                         text=True, env=bare_environment(copy)).stdout.split()
    from lodegrid_sizer import design
    _, _, sizes = design.load(root / "designs" / "track_hold")
    assert float(out[0]) == pytest.approx(sizes["cboost"].area / 4)
    assert float(out[1]) == pytest.approx(sizes["chold"].area)


def test_patch_reaches_the_layout_of_the_block(root, tmp_path):
    """The patched copy draws cboost at half its side, and chold as before."""
    import klayout.db
    copy = clean_copy(root, tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(root / PATCH)], cwd=copy, check=True,
                   capture_output=True)
    subprocess.run([sys.executable, "-m", "lodegrid_sizer.cli", "layout", "designs/track_hold",
                    "--out", "gds", "--cell", "track_hold"], cwd=copy, check=True, capture_output=True,
                   env=bare_environment(copy))
    layout = klayout.db.Layout()
    layout.read(str(copy / "gds" / "track_hold.gds"))
    capm = klayout.db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(89, 44))).merged()
    sides = sorted(box.width() for box in (p.bbox() for p in capm.each()))
    from lodegrid_sizer import design
    d, _, sizes = design.load(root / "designs" / "track_hold")
    caps = [name for name, device in d.devices.items() if device.kind == "cap_mim_m3_1"]
    assert "cboost" in caps and len(caps) == 6
    expected = sorted(round(sizes[name].side * 1000) // (2 if name == "cboost" else 1)
                      for name in caps)
    assert sides == expected
