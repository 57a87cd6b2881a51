import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def signoff():
    """Build + kit DRC + kit LVS + functional sim of every release cell, in parallel,
    once per session; tests then assert on the reports."""
    from sel_weave.cells import RELEASE
    from sel_weave.verify.runner import verify_cells
    return {r.name: r for r in verify_cells(list(RELEASE))}
