# ============================================================================
# conftest.py : shared fixtures of the tests
# ============================================================================

import pytest


@pytest.fixture(scope="session")
def latch():
    """CFGLATCH_X1 drawn once for the session; the layer map loads once too."""
    from crosspoint import cells

    return cells.cfglatch()


@pytest.fixture(scope="session")
def mux():
    """MUX4C_X1 drawn once for the session."""
    from crosspoint import cells

    return cells.mux4c()


@pytest.fixture(scope="session")
def flop():
    """CFGDFF_X1 drawn once for the session."""
    from crosspoint import cells

    return cells.cfgdff()


@pytest.fixture(scope="session")
def driver():
    """TBUFC_X2 drawn once for the session."""
    from crosspoint import cells

    return cells.tbufc()
