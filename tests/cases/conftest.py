from pathlib import Path
import shutil
import subprocess
import sys

import pytest

from cpu_report import CostReport

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

DESIGN = ROOT / "designs" / "track_hold"


def pytest_configure(config):
    config.pluginmanager.register(CostReport(ROOT / "build" / "pytest-cpu.txt"), "cpu_report")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def design_dir():
    return DESIGN


@pytest.fixture(scope="session")
def built_copy(tmp_path_factory):
    """A copy of the project with its netlists and layout built as make build does."""
    from lodegrid_sizer import cli
    copy = tmp_path_factory.mktemp("project")
    shutil.copytree(ROOT / "designs", copy / "designs")
    (copy / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, copy / "signoff")
    design_dir = copy / "designs" / "track_hold"
    assert cli.main(["netlist", str(design_dir), "--out", str(copy / "cells")]) == 0
    assert cli.main(["layout", str(design_dir), "--out", str(copy / "build" / "gds")]) == 0
    return copy


@pytest.fixture(scope="session")
def extraction(built_copy):
    """The built copy after `signoff extract` of every cell with a layout, the block with wire
    resistance, and what it said."""
    if shutil.which("signoff") is None:
        return built_copy, "signoff is not on PATH, so the layout cannot be extracted"
    run = subprocess.run(["signoff", "extract", "signoff/track_hold.toml"], cwd=built_copy,
                         capture_output=True, text=True, timeout=600)
    if run.returncode:
        return built_copy, f"signoff extract exited {run.returncode}:\n{run.stdout}\n{run.stderr}"
    return built_copy, ""
