import shutil

import pytest


@pytest.fixture
def needs_ngspice():
    # A missing simulator is a failure, never a skip: the runner raises.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
