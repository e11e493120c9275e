# Shared test fixtures

import pytest

from censusgate import rules as kit_rules


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()
