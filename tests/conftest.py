import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pytest


@pytest.fixture(scope="session")
def library():
    """Every view of every cell, generated once for the session: {relative path: text or Canvas}."""
    from afkeep import build, cells
    return build.generate(list(cells.CELLS))
