# ============================================================================
# conftest.py : shared fixtures of the tests
# ============================================================================

import pytest


@pytest.fixture(scope="session")
def latch():
    """CFGLATCH_X1 drawn once for the session; the layer map loads once too."""
    from crosspoint import cells

    return cells.cfglatch()
