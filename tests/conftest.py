# ------------------------------------------------------------------------------
# conftest.py    shared fixtures of the segpumpkit tests
# ------------------------------------------------------------------------------

import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES
