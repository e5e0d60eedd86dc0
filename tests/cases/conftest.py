from pathlib import Path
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
