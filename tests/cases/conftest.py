from pathlib import Path
import shutil
import sys

import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

DESIGN = ROOT / "designs" / "track_hold"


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
