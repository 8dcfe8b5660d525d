# =============================================================================
# conftest.py  shared fixtures of the tests
# =============================================================================
import shutil

import pytest


@pytest.fixture
def needs_ngspice():
    # A missing simulator fails the test rather than skipping it, as the
    # runner itself would.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
