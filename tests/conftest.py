"""Shared test fixtures"""

import pytest

from thadl.layout.row import Row


@pytest.fixture(scope="session")
def row():
    return Row()
